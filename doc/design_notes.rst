Design notes
============

Each entry is a failure met while designing the first cut, with its cause and the change that mended it.
Figures come from schematic runs of the named deck.

Unit transconductor
-------------------

Excess phase
   The first sizing gave tau2 = 57 ps at tt (``benches/char_ota.sp``), against a limit of about 50 ps, because
   the Cgs of the L = 1 um pair lags the output current. Two 4 x 4 um MIM capacitors in antiparallel across the
   degeneration resistor add a lead, which brings tau2 to 32 ps at tt and 45 ps at ff_1v89_85.

Third harmonic of one unit
   A unit gives -45 dBc at 150 mV peak and 20 MHz against a block target of -50 dBc. A sweep of the pair from
   W = 5 to 80 um and L = 0.15 to 1.5 um stayed between -43.5 and -45.7 dBc, because at 0.32 mS and 105 uA a side
   the current of each side swings by 46%. The filter still meets the specification's -35 dBc and the stretch
   -40 dBc at every corner (hd3 bench). Reaching -50 dBc in one unit needs more current or less Gm per unit.

Unit gain
   A0 is 53 to 58 against a block target of 60. A longer pair (W = 40, L = 1.5 um) reached 61 but raised the input
   capacitance to 104 fF and tau2 to 157 ps, so the shorter pair was kept. ``make design`` includes the losses.

Noise
   The unit's noise current is 4.2 times 4kTGm, above the 2.3 to 3.6 that the budget assumed, since pair, tails and
   fixed loads contribute about equally at the densities of the bias convention. The filter's output noise is
   242 to 303 uVrms over the corners (noise bench), within the 600 uVrms row.

CMFB
----

Diode pole
   The vcmfb diode carries the gates of 16 controlled loads on node 1, which puts its pole near 20 MHz, below the
   loop's crossover; the first cut had 32 deg of margin at tt with 0.8 pF of common-mode load. Two 200 fF MIM
   capacitors from the node pair to vcmfb carry the node common mode straight onto vcmfb at high frequency. The
   cmfb bench now shows 98 to 123 deg on every node at codes 0 and 7.

Bias
----

IREF switch
   A 2 um series switch lost its gate drive to body effect at ss_1v71_m40, so the IREF pin rose to 1.63 V with only
   16.3 uA flowing. The switch is now 10 um wide and the pin sits at 0.70 to 0.82 V.

Slow vbp line
   The vbp line carries about 1000 um of L = 1 um load gates and took 163 ns to settle at ss. A replica detector
   drives a pull-down that is switched off once the replica conducts, which brings vbp to 32 to 57 ns.

Power-down leakage
   PMOS devices of L = 0.15 um that are off in power-down leaked 47 nA/um at ff_1v89_85, and the block drew 0.48 uA.
   Every PMOS that is off in power-down now has L of 0.35 um or more, and the block draws 0.31 nA.

Density convention
   The bias lines fix a current density per um of width, but at the same gate voltage a 2 um NMOS finger carries
   6 to 9% less than a 26 um one and a 1 um PMOS finger 22% more than a 40 um one. The mirror fingers were made
   5 um or wider, and the CMFB absorbs what remains.

Buffer
------

Follower gain
   At L = 0.15 um the follower's output conductance cut its gain to 0.90 at ff_1v89_85. At L = 0.3 um the gain is
   0.975 at every corner and the pole is 870 to 970 MHz into the sampling load.

Well diode
   The kit's isolated p-well to deep n-well diode on the follower's output stalled ngspice's transient with
   'timestep too small' some 25 ns after enable at tt. It was taken out of the schematic. The junction remains
   in the layout, where the extraction of a later core will have to account for it.

Benches and flow
----------------

Standby clock
   With the 400 MHz clock running, the sampling switches pumped about 0.7 uA through the outputs into the VDD
   source, and the standby figure came out negative. The ADC sleeps with the receiver, so the standby bench
   stops the clock.

Local parameters
   The first top level included the block files inside its own subcircuit, which made the design's parameters
   local to it and left the benches' trim code undefined. The includes now stand above the subcircuit line.

First-order solve
   The root search for C3 started at 10 fF, where omega_c tau2 exceeds one and omega_cni has no value. It now
   starts at 100 fF.

Operating point at tt and -40 C
   At tt and -40 C the ac bench's operating point converges only through ngspice's transient fallback, after
   gmin and source stepping fail. The node voltages that it finds follow the other temperatures (node 1 at
   1.172 V against 1.170 V at 27 C and 1.168 V at 85 C), so the figures were kept, and sign-off notes the fallback.
