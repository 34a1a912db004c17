Design notes
============

Each entry is a failure met while designing, with its cause and the change that mended it. Figures come from
runs of the named deck on the schematic, except where an entry names the drawn core, which was extracted.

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
   cmfb bench then showed 98 to 123 deg on every node at codes 0 and 7. They were later cut to 50 fF, which
   keeps 74 deg (see Node 2 wiring).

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

Headroom
   ``make headroom CORNER=X`` reads Vds less Vdsat of every device meant to be saturated and the overdrive of every
   switch that is on, from operating points at 1.0, 1.1 and 1.2 V input common mode on the schematic. Before the
   repairs it flagged the sink cascodes (-102.9 mV at ss_1v71_m40, their drains at vbp and vpm), the CMFB sense pair
   (-2.2 mV at 1.0 V, ss_1v71_m40), three mirror cascodes at ff_1v89_85 (33 mV) and the IREF switch (13.2 mV of
   overdrive at ss_1v71_m40). The sink cascodes went, the cascode resistor fell from 150 to 126 kohm, the CMFB pair
   was narrowed to 10 uA/um with its PMOS diode and dummy widened to 1.43 uA/um, and the IREF switch moved to the
   common source of the reference and its mirrors. After the repairs the least margins are 122.7, 59.6 and 77.5 mV
   and the least switch overdrive 346.2, 219.1 and 469.2 mV at tt, ss_1v71_m40 and ff_1v89_85.

Start-up order
   At wake the PMOS loads came up before the tails and the CMFB, so the integrating nodes ran to the rail and back
   and the on-state trim nodes reached -0.27 V. The bias block now holds vbp until vbn nears its level, keeps the
   power-down clamps on until the loads conduct (the boost's fast edge on vbp otherwise pulled free nodes below
   vss through the loads' gate-drain capacitance), and the first-order cell holds node 2 with a time-windowed catch
   until node 1 is up and releases node 3 after node 2. On the extracted core the on-state trim nodes of node 2
   still reached -0.107 to -0.110 V at code 7, driven below vss by the node's fall through the trim capacitors. Longer
   pull-downs (l = 8) made it worse (-0.104 to -0.115 V). At l = 1 the pull-downs hold them at -0.063 to -0.072 V.
   Wake grew from 172 ns to 232 to 246 ns.

Power-down entry
   Neither edge order alone works on EN falling. With the loads off first, the tails (about 0.84 mA a side on
   node 1) pulled the nodes below VSS, and with the tails off first the loads sent them to 1.7 V. The bias block
   now runs the entry in steps: ``sleep`` rises first and each trim bit's NOR of its code bit and ``sleep`` pulls
   every switch node, on or off, to VSS; the tails and both parts of each load then fall together from one
   reference ramp with the CMFB still active; the park step waits until the tails are off (``xparktails``), and
   only then does ``pdb`` fall and the clamps discharge each node pair. On EN rising ``sleep`` falls before the
   integrating nodes leave VSS, so the off bits' pull-downs release first. The wake bench's burst on the extracted
   core (``signoff sim signoff/filter.toml wake``) reads a wake of 224.6 to 266.0 ns, node 1 below 0.1 V 291 to 383
   ns after EN falls, and a largest forward bias of 0.078 V at ss_1v71_m40 and 0.091 V at tt. At ff_1v89_85 a trim
   switch node at code 0 still dips to -0.100 V (0.1003 V against 0.1 V) and node 3 falls back to 0.593 V after
   first reaching 0.6 V; both rows stand in ``signoff/pending``.

Trim pull-down drive
   With the inverters of the trim gates at full strength, an off bit's switch node at tt dipped to -0.107 V when
   the integrating node fell at entry, through the bit's capacitor and the hard pull-down. A weak PMOS (w = 0.42,
   l = 8) in each gate's inverter slows the pull-down's gate and holds the dip within 0.1 V.

Node low at ss
   At ss_1v71_m40 node 1 fell back to 0.122 V after first reaching 0.6 V at wake. The strong holds that keep
   each node pair at VSS in power-down came on from the sensed common mode, so the loads lifting the nodes at wake
   could release them early. Each CMFB now latches its hold once the sensed common mode is down, the latch cuts
   the sensing path, and the hold lasts until pd falls.

First-order catch
   The catch of the first-order cell released on an RC timer 250 to 400 ns after enable, after the output had
   settled, and dipped the output common mode by 18 mV. The catch now ends when node 1 reaches its level, so
   nothing releases after settling.

CMFB balance
   The error amplifier's PMOS diode and its dummy carried unequal currents, and the nodes sat 63 mV under the
   reference at tt. With the diode and the dummy both w = 8, l = 1 and the tail at 30 uA, the nodes sit 4.5 to
   8 mV under the reference at tt (``make headroom``), and the comments state that offset.

Active power
   Active power at tt was 6.78 mW against a target of 6.3 mW. The bias lines were cut (vbnb to 20 uA, the
   common-mode divider lengthened to l = 16, its capacitor to 11.3 pF), and the unit transconductors keep their
   current. ``signoff sim signoff/filter.toml hd3 --corner tt`` now reads 6.74 mW (6.25 mW at ss_1v71_m40, 7.20 mW
   at ff_1v89_85), so the target is not met. The buffers' sinks (0.64 mA of it) are held by the sampling settling
   row below, which they already miss. The target stays in ``signoff/pending``.

Buffer
------

Follower gain
   At L = 0.15 um the follower's output conductance cut its gain to 0.90 at ff_1v89_85. At L = 0.3 um the gain is
   0.975 at every corner and the pole is 870 to 970 MHz into the sampling load.

Well diode
   The kit's isolated p-well to deep n-well diode on the follower's output stalled ngspice's transient with
   'timestep too small' 27 to 41 ns after enable at tt in the wake bench. Four attempts failed: both kit diodes
   with the default integration (stall at 81.3 ns), with ``method=gear`` (78.8 ns), with a 20 ps largest step
   (76.6 ns), and with only the p-well diode left (91.3 ns). Fixed capacitances of 54 and 48 fF stood in after
   that. The fifth attempt holds: each junction is a charge expression (a ``Q=`` capacitor) of the kit diode's own
   area and perimeter capacitance, built-in potential, grading and temperature terms at the corner. The wake
   transient converges at every corner, schematic and extracted. The deep n-well's junction to the substrate sits
   between the supplies and the schematic no longer carries it. The p-well junction now stands in ``buffer_well`` beside the
   buffer, less the linear part that Magic's extraction of the drawn pair carries, and ``make junctions CORNER=X``
   puts the expression and that linear part within 0.43% of the kit diode from 0 V to VDD at each corner (45.14 fF
   at 0 V and 31.15 fF at the output's bias at tt).

Outputs in power-down
   With EN low the follower gate and the sink were both off, so the sampling clock pumped the outputs to as much
   as 274 mV at tt before enable. A 1 um NMOS from each output to VSS now holds them, and only clock kicks of 29
   to 39 mV remain (wake bench, ``output_before_enable_mv``).

Sampling settling
   The buffer's own configuration (``signoff/buffer.toml``) bounds the error of the held sample at the end of
   the 1.2 ns track phase, against the buffer's unloaded output at that instant, to 1 mV differential. With the
   75 um sinks the error is 2.97 to 3.02 mV over the three locked corners (``signoff sim signoff/buffer.toml
   buffer_settling``, schematic). Three recorded attempts read 3.10, 2.86 and 2.27 mV, none near the row. With an ideal source in
   place of the buffer, the sampling switch and capacitor alone leave 1.05 to 1.33 mV, so no buffer current
   reaches the row with this sampling load, and cutting the sink raises the error (4.9 mV at 37.5 um). The row
   stands in ``signoff/pending`` with its best figure.

Benches and flow
----------------

Standby clock
   With the 400 MHz clock running, the average of the sampled supply current came out 0.11 to 0.15 uA negative
   at tt and ss_1v71_m40, which the first cut hid by stopping the clock. The error lay in averaging the clock's
   sharp kick currents between time points. The standby bench now integrates the supply and IREF charge on
   1 pF inside the simulator, and with the clock running reads 0.0027 uA at tt and 0.289 uA at ff_1v89_85,
   equal to the clock-stopped figures within 0.0004 uA (``signoff sim signoff/filter.toml standby``).

Local parameters
   The first top level included the block files inside its own subcircuit, which made the design's parameters
   local to it and left the benches' trim code undefined. The includes now stand above the subcircuit line.

First-order solve
   The root search for C3 started at 10 fF, where omega_c tau2 exceeds one and omega_cni has no value. It now
   starts at 100 fF.

Operating point at tt and -40 C
   At tt and -40 C the ac bench's operating point converged only through ngspice's transient fallback, after
   gmin and source stepping failed. Gmin stepping stalled at about 1 uS with the vbp boost's detector and the
   NOR's middle node mid-rail, so the boost loop sat in its high-gain region. A timer (a 1.7 uA sink from IREF
   into 0.2 pF, precharged in power-down) now ends the boost in steady state whatever the detector says, so the
   loop is open at the operating point. No ac run at any corner and temperature end falls back to a transient
   operating point since.

Settling stamp
   The envelope of the wake measurement stamped each one-period window at its end, which put ``wake_ns`` 25.4 ns
   late (190.62 against 165.23 ns at tt). Each window is now stamped at its centre.

Poly resistor noise
   A note on the kit said that its poly resistors make no noise in ngspice. One res_high_po_1p41 of 3.26 um,
   run with the models that sign-off includes (the kit's combined library), gives 4.1294 nV/rtHz at 1028.69 ohm
   and 27 C, which is 4kTR, and follows its temperature coefficient at -40 and 85 C. The noiseless result comes
   from the kit's other ngspice library, whose resistors depend on their own voltage. A noise-only twin beside
   each resistor would therefore count the noise twice, and none was added. The noise bench holds one such
   resistor to 4kTR within 2% on every run, and the poly resistors are 9 to 10% of the output noise power.

Noise save list
   A ``save`` before the second ``.noise`` of the noise bench emptied that analysis ("no data saved for Noise
   analysis"), so the bench deletes the save list before it.

Drawn core
----------

Node 2 wiring on the strip core
   The first drawn core, a strip of 1292 by 99 um, put 99 to 101 fF of floating-equivalent wiring on node 2 and
   235 fF on node 1 (``make layout``), against an estimate of 10 fF. Node 2 holds only 0.68 pF in all, 0.39 pF of
   it from unit inputs, unit outputs and the CMFB, so the rerun of the design left its own pair below the smallest
   MIM that the design draws. Three floor plans were tried on the wiring: an interdigitated pair on the first plan
   (144.5 fF), each pair drawn tail, A, resistor, B, tail with the nodes placed beside their units (119.9 to
   124 fF), and each group's rows kept to the tracks that pass it with the control and bias lines under the lower
   row (101.0 fF). The fix was in the CMFB, whose feedforward capacitors (200 fF a side) and sense capacitors
   (50 fF a side) loaded every node by 139 fF. At 50 fF and 25 fF the load is 45 fF, the phase margin is 74 deg
   or more at every corner (cmfb bench), and node 2 keeps 125 fF of its own pair after extraction.

MIM over metal 3
   Magic's extraction of the kit counts metal 4 over metal 3 across every MIM capacitor, though the top plate lies
   between the two metals. A lone 20.24 um MIM of the kit's generator gets 36.68 fF between its own plates, 4.4% of
   its 834.7 fF, and the MIM model already holds that capacitance. ``make extract`` now draws each MIM size of the
   core alone, extracts it with ``signoff extract``, and takes what that lone MIM gets between its plates off the
   capacitance between the two nets of every MIM of that size (``fleet_biquad/mim_overlap.py``). On the strip core
   this removed 500.7 fF over 33 net pairs and cut node 1's wiring from 224.2 to 148.9 fF and node 2's from 93.8 to
   85.7 fF. Sign-off, the design, the model and every bench read that netlist, ``build/layout/biquad_extracted.spice``.

Mirrored plan
   The strip core's differential nets were not balanced: n1p ran 867 um of track and n1n 751 um, with 110.5 against
   87.5 fF to vss, and each trim array kept its p units on one side and its n units on the other. The core is now
   drawn in three tiers, 745 by 256 um. C1 and C2 sit at the centre of the two lower tiers and face each other across
   a shared supply rail, node 2 and its units take the middle tier and the input units the top one. Each tier's left
   half is placed and routed by ``layout/tier.tcl`` and mirrored with every p and n net exchanged, so each pair has
   the same neighbours on both sides, and where a pair crosses the axis its tracks swap with another net's track
   between them. Paired units have their input pair, tails and loads split A B B A with dummies at the row ends.
   The three lone units (gm11, gm22 and one gm21) are drawn as mirrored halves, A B A B, because quarter-width
   pieces would widen the middle tier, which sets the core's width. Trim bits 1 and 2 have their p and n centroids
   together. Bit 0 has one unit a side, which a mirrored plan cannot centre, and its centroids stand 33 and 71 um
   apart. ``make layout`` prints every pair's capacitance to each other net on both sides and fails beyond 2% or
   1 fF, whichever is larger. None is outside, and the worst pair item is n1n/n1p to an unnamed net, 33.40 against
   33.63 fF.

Node 2 wiring on the mirrored plan
   The mirrored plan first put 133.9 fF on node 2 and 311.0 fF on node 1. A quarter of each side's capacitance to
   other nets made 120.4 fF of it, 45.3 fF of that to vss, most of it the substrate under about 318 um of metal 2
   track and 593 um of verticals on each half. Twenty-nine attempts are recorded: 14 within the tier channels (one net join at
   the axis, shared pair tracks, a 0.5 um pitch and 0.6 um clearance in node 2's tier, strap spacing), which reached
   112.2 fF, and 15 more (a metal 4 trunk, clearances from 0.3 to 1.5 um, six unit orders, narrower tracks and
   verticals), which reached 107.3 fF with 0.3 um tracks in node 2's tier and 0.3 um metal 4 verticals. The metal 4
   trunk did not help (121.8 fF), since metal 4's edge capacitance to the substrate in Magic's rules is near metal
   2's and the capacitance across the pair tripled. A track narrower than 0.3 um opened LVS, and a pitch under 0.5 um
   broke the metal 3 spacing at the crossings. CMFB nets on the track beside node 2 cut the core CMFB's margin to
   33 deg. Lengthening both node 2 tracks by 40 um adds 4 fF, so the trunk is about 30 fF, and with no trunk at all
   node 2 would still carry about 77 fF, about 50 fF of it inside the devices on node 2 (drains beside load gates,
   sources and internal unit nets). Below 50 fF therefore needs fewer or undivided device pieces on node 2 or fewer
   units on it in the circuit, not another floor plan. ``make layout`` gave 106.6 fF on that plan's last tree. The design takes the extracted wiring in, so C2's pair is
   sized on it.

Two-dimensional plan
   The mirrored plan's strips set the width by node 2's row and left about 28% of the area empty, and its rails
   were widened to hold the aspect. The core is now rows of cells facing channels of metal 2 tracks, stacked
   bottom up (``layout/biquad.tcl``): node 2's units, its CMFB, C2 and its trim array around channels K2a and K2b,
   node 1's around K1 and K0, with the n1 tracks in their own channels. Each lone unit is drawn whole on the axis,
   and each trim bit is common-centroid with half units (two a side for bit 0). ``make layout`` gives 254.1 by
   425.2 um, every trim centroid 0.000 um apart and every unit's source nodes within 2% or 1 fF of the paired
   units.

Node 2 wiring on the two-dimensional plan
   Node 2's floating-equivalent wiring is 174.8 fF on this plan (``make layout``), against the required value below
   50 fF. Three attempts on it read 205.3, 186.3 and 175.6 fF. Of the 245 fF each side of node 2 couples to other
   nets, 71.7 fF goes to vss, 33.2 fF to vdd, 29.2 fF to vcmfb2, 26.8 fF to vbp, 19.1 fF to the n1 pair and
   11.8 fF to vbn (``make layout``'s pair table). The design takes the extracted wiring in, so C2's pair is sized on it, and the row
   stays in ``signoff/pending`` as node2_wiring.

C2 at the smallest MIM
   On the extracted wiring node 2's own pair needs 8.7 fF a side, under the 2 um MIM that the design draws, and
   ``make design`` stopped. The design now draws the smallest MIM when the excess is under a quarter of a trim
   unit, which the trim takes up; the last pass lands at 2.29 um. Node 2's capacitance is now mostly wiring and
   devices, so its spread over the passive corners follows theirs.

C2 against the unit pins
   The first pass of ``make layout`` sizes C2 on a 10 fF wiring estimate, a third larger than the extracted pass,
   and its n2n pin column ran into xgm12_1's n2p pin at x = -49.5 um. C2 now stands left of both the trim array
   and the pins of the unit row under it, whatever its size.

Trim pair balance
   Each bit's a and b straps ran the full width of the array at different heights, the a straps beside the
   switch zone and its gate straps and the b straps under the capacitors, so the two sides of a bit had different
   neighbours: 22.57 against 20.91 fF to vss on node 1's bit 0, and 1.32 against 0.20 fF to its gate on node 2's
   bit 2. Both halves now draw a bit's two straps at the same heights with the nets exchanged, so each side lies
   low on one half and high on the other. Bits 1 and 2 change heights at the axis through a strap crossing, and
   bit 0 beside the centre switch. The largest difference left is 0.62 fF, on node 1's bit 0.

Wake bench run time
   On the extracted core each burst took about 7 minutes at tt, and the three runs of a corner (the design code,
   codes 0 and 7) ran one after another in one ngspice, about 23 minutes a corner. The command now writes one deck
   for each code and runs the three side by side, one thread each.

Power-down window
   With EN low for 350 ns, node 1 at ss_1v71_m40 was still at 0.166 V when EN rose again at 800 ns: the reference
   ramp of the entry takes about 190 ns there before the clamps start, and node 1's 3.5 pF a side then falls on
   the bounded clamp current, reaching 0.1 V 383 ns after EN fell. The bench now holds EN low for 450 ns, the
   designed entry at ss_1v71_m40 and 50 ns more, and the second wake starts at 900 ns.

Source probes on the extracted core
   The extraction names a net only where its match with the schematic is unique, and the paired units are
   interchangeable, so the wake bench found no ``xgm01_1_sp`` on the extracted core. The wake bench now runs as a
   command that takes the far side of each lvt input pair finger from its node net as a unit source net, checks
   that there are two for each of the core's eleven units, and adds them to the deck's probes.

Supply and common-mode rejection
--------------------------------

The psrr and cmrr benches drive the vdd pin, or both inputs in phase, and take the differential output over
1 to 200 MHz at the design trim code, with the drawn core extracted, the other blocks as schematics and no
mismatch. Any differential output then comes from the core's drawn asymmetry alone. The figure is the
differential gain over that leak, and its worst point is at 200 MHz on every run, where the filter's own gain has
fallen. The strip core's figures come from ``signoff sim signoff/filter.toml ac psrr cmrr --corner
tt,ss_1v71_m40,ff_1v89_85`` on the core of 1294 by 99 um, with the MIM overlap already taken out of its netlist.

.. list-table::
   :header-rows: 1

   * - Core
     - Corner
     - psrr (dB)
     - vdd to output, largest (dB)
     - cmrr (dB)
     - common mode to output, largest (dB)
   * - strip
     - tt
     - 39.3
     - -54.1
     - 43.4
     - -51.8
   * - strip
     - ss_1v71_m40
     - 41.1
     - -57.7
     - 43.8
     - -52.8
   * - strip
     - ff_1v89_85
     - 38.7
     - -52.1
     - 43.3
     - -50.9
   * - mirrored
     - tt
     - 73.9
     - -87.0
     - 90.9
     - -98.4
   * - mirrored
     - ss_1v71_m40
     - 79.5
     - -93.1
     - 87.1
     - -101.1
   * - mirrored
     - ff_1v89_85
     - 68.7
     - -81.1
     - 84.7
     - -90.0

The mirrored core's figures come from ``signoff run signoff/filter.toml`` on the final tree, with the circuit
repairs of the headroom and start-up notes in, so the two sets differ in those repairs as well as in the drawing.
Both rejections rose by 30 to 48 dB. With no mismatch, the leak can only come from the drawn asymmetry.

Trim range
----------

Centre of the range
   The first design put the typical corner at code 3 on 100 MHz. At a fixed code the cutoff spreads by 1.78 from
   ss_1v71_m40 at 85 C to ff_1v89_85 at -40 C, while the codes span 1.77, so ff_1v89_85 at -40 C needed code 7
   and landed at 105.27 MHz, and ss_1v71_m40 at 85 C sat at 103.9 MHz on code 0. ``make design`` now centres
   the range so that code 0 at the slow extreme and code 7 at the fast extreme land equally far from 100 MHz. The
   extremes were first design constants copied by hand. ``make design`` now computes them from ``make char`` at
   ss_1v71_85 and ff_1v89_m40, as the fixed-code cutoff over the typical one (0.789 at code 0 and 1.368 at code 7
   on this tree, ``make layout``), which puts the typical corner near 97.4 MHz at code 3.

Spread of the unit's Gm
   A unit's Gm follows mobility, and the cutoff at a fixed code falls about 20% from -40 to 85 C. Heavier
   degeneration does not narrow the spread at the locked corners, because their passives move together: with
   res and cap high at the slow corner a resistor-set Gm and the MIM both lower the cutoff, so the fixed-code
   spread grows to about 1.85 where a mobility-set Gm gives 1.76 to 1.78. A bias current that rises with
   temperature would narrow it, but the tail currents come from the PHY's IREF through mirrors, so the spread
   was left and the trim range centred on it. The largest half-step is 5.4%, between codes 0 and 1.

Crossings
---------

``make crossings`` runs every bench but the offset run once, outside CI, at four corners that the specification's
ranges allow: ss_1v71_m40 (slow and cold), ff at 1.71 V and 85 C with res and cap low (fast and hot at the low
supply), and the passives against the transistors, ss at 1.71 V and -40 C with res and cap low and ff at 1.89 V and
85 C with res and cap high. The ac rows run each of them at -40, 27 and 85 C. The figures below come from that run,
with the drawn core extracted and the other blocks as schematics. No block stopped working and no binding row was
missed.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_1v71_m40
     - ff, 1.71 V, 85 C
     - ss, passives low
     - ff, passives high
   * - f3db_trimmed (MHz), over three temperatures
     - 97.70 to 99.73
     - 96.88 to 99.31
     - 97.23 to 102.52
     - 100.57 to 102.32
   * - butterworth_deviation (dB), largest
     - 0.106
     - 0.193
     - 0.235
     - 0.116
   * - hd3 (dBc)
     - -43.73
     - -45.26
     - -42.53
     - -46.54
   * - noise (uVrms)
     - 239.9
     - 297.4
     - 234.6
     - 295.6
   * - active power (mW)
     - 6.24
     - 6.31
     - 6.24
     - 6.99
   * - standby current (uA)
     - 0.0004
     - 0.212
     - 0.0004
     - 0.289
   * - wake (ns)
     - 172.3
     - 148.8
     - 156.6
     - 170.7
   * - passband gain (dB)
     - 0.297
     - 0.226
     - 0.363
     - 0.141
   * - cmfb phase margin (deg), least
     - 106.9
     - 94.6
     - 96.4
     - 100.6
   * - untrimmed error (%)
     - -8.7
     - 4.9
     - 27.5
     - -23.0

The untrimmed error at the design code reaches 27.5% with ss transistors and low passives, outside the stretch
row's 20%, which the locked corners do not judge. The trimmed cutoff there is 97.2 to 102.5 MHz.
