Design review
=============

The plan was reviewed once before design work, against the specification alone. Each finding below
has the case that failed, the change made to the architecture, and the test or run that now covers it.
A finding whose run is not built yet names the row of ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Gm12 = Gm21 = 2 units and one unit of damping on each node, the losses of 8 unit outputs on
       node 1 and 3 on node 2 at A0 = 30 leave a best reachable Q of 1.004, and no design below A0 = 29.6.
     - high
     - Gm12 = 2, Gm21 = 3, Gm11 = Gm22 = 1 and Gm01 = 4 units. ``make design`` prints the best reachable
       Q_0ni and stops below 1.1.
     - ``make design`` output in CI; ``tests/test_netlist.py`` checks the instances against the design;
       ac bench ``butterworth_deviation`` at every corner.
   * - R2
     - Finite A0 takes about 1 dB off the passband gain, and an lvt follower with its body at VSS has a
       gain near 0.80, which leaves the filter near -1.9 dB, outside the passband row.
     - high
     - The follower sits in an isolated p-well with its body tied to its source. ``make design`` prints the
       DC gain predicted from the characterised conductances and the buffer's gain.
     - wake bench ``gain_db`` at every corner; ``tests/test_design.py`` checks the design's gain against the closed form.
   * - R3
     - Grounded trim capacitors set the common-mode load, 0.3 pF at code 0 and 3 pF at code 7 on node 1,
       so one end of the trim range loses the CMFB phase margin.
     - high
     - Each trim bit is a capacitor from each side to one switch between the sides, which leaves the
       common-mode capacitance the same at every code. The sense resistors carry feedforward capacitors.
     - cmfb bench, every node at codes 0 and 7, at every corner.
   * - R4
     - res_high_po rises with temperature, so the passive crossings reach 0.75 and 1.39 of the nominal
       cutoff, beyond the planned trim range.
     - high
     - Trim range 0.745 to 1.39 with a step of 8% of the node capacitance and the typical corner at code 3.
       The ac rows run each corner at -40, 27 and 85 C.
     - ac bench ``f3db_trimmed`` at every corner and temperature end.
   * - R5
     - Uniform binary steps are coarsest at the low codes, and the switch on-resistance moves the cutoff
       by up to 2.5% at code 7.
     - medium
     - The budget is the largest half-step with the switch loss. ``make design`` models the switch
       resistance, sizes each bit for a pole at 50 times the cutoff, and prints every code's cutoff.
     - ``make design`` output; ac bench ``f3db_trimmed`` and ``response_typical``.
   * - R6
     - Shunting IREF to VSS in power-down lets the PHY's 20 uA flow on, ten times the standby limit,
       and a bench that reads only VDD hides it.
     - medium
     - A series switch opens the IREF path. The standby bench feeds IREF from a PMOS mirror on its own
       supply and counts the IREF pin current with the VDD current.
     - standby bench at ff_1v89_85.
   * - R7
     - A reference of half the supply gives 1.045 V at 1.71 V and leaves the tail at 0.245 V at ss.
     - low
     - The reference divider ratio is 0.64, 1.10 V at 1.71 V and 1.21 V at 1.89 V.
     - operating point printed by the ac bench at ss_1v71_m40 and ff_1v89_85.
   * - R8
     - The power table counted 10 units; 13 units at 0.45 mS would reach 8.7 mW.
     - low
     - Unit Gm about 0.32 mS at 0.21 mA with C2 near 0.75 pF.
     - hd3 bench ``power_mw`` at tt.

Findings from reading the first circuit
---------------------------------------

The first landed circuit was read in the same way: its netlists, benches, the sign-off values at every corner
and temperature, and the wake waveforms at all three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - With EN low the follower gate and the sink are both off, so the outputs float where the sampling
       clock pumps them (up to 274 mV at tt before enable), and the standby bench stopped the clock to hide it.
     - high
     - An NMOS from each output to VSS, on in power-down. The standby bench runs the 400 MHz clock and
       integrates the supply charge in the simulator, and prints the clock-stopped current beside it.
     - standby bench ``supply_current_ua`` with the clock running; wake bench ``output_before_enable_mv``.
   * - R10
     - The follower's isolated p-well to deep n-well junction was dropped, so the output pole and HD3 lacked
       its capacitance and voltage dependence.
     - high
     - The kit's junction diodes still stall the transient after four attempts, so fixed capacitances of the
       planned wells (54 fF from the output to VDD, 48 fF from VDD to VSS) stand in. The voltage dependence
       is not modelled and stands in ``signoff/pending``.
     - hd3 and ac benches with the well capacitance in the buffer; pending row ``well_junction``.
   * - R11
     - The poly resistors were said to make no noise in ngspice, which would leave the degeneration, sense
       and bias resistors out of the noise row.
     - medium
     - A run of one kit resistor showed that the models which sign-off includes (the kit's combined library)
       do give 4kTR, and that the noiseless result belongs to the kit's other ngspice library. The poly
       resistors are 9 to 10% of the output noise power. A noise-only twin would count them twice, so none
       was added.
     - noise bench ``poly_noise_ratio`` at every corner; ``tests/test_poly_noise.py`` at -40, 27 and 85 C.
   * - R12
     - The settling measurement stamped each one-period window at its end, so a settled envelope was
       reported up to 50 ns late.
     - medium
     - Each window is stamped at its centre. ``wake_ns`` fell by 25.4 ns at tt and ss_1v71_m40.
     - ``tests/test_measure.py`` on exponential envelopes of known time constant.
   * - R13
     - At tt and -40 C the ac bench's operating point converged only through ngspice's transient fallback.
     - medium
     - Gmin stepping stalled with the vbp boost's detector mid-rail. A timer now ends the boost in steady state,
       so the loop is open at the operating point.
     - ac bench logs at every corner and temperature end, none with a transient operating point.
   * - R14
     - At a fixed code the cutoff spread (1.78) equalled the trim range (1.77), so ff_1v89_85 at -40 C needed
       code 7 and landed at 105.27 MHz.
     - high
     - ``make design`` centres the trim range on the corner spread of the characterised Gm over MIM area, and
       prints the spread, the range, the largest half-step and where each extreme lands.
     - ac bench ``f3db_trimmed`` at every corner and temperature end on the extracted core; ``make design``.
   * - R15
     - The bias mirrors used m= on kit devices, whose copies share one mismatch draw.
     - low
     - Every such device is a repeated instance.
     - offset run of 20 samples; ``make offset-share``.

Findings from reading the drawn core and the corners
----------------------------------------------------

The second landing was read from a fresh clone's CI run, the extracted core netlist summed net pair by net pair,
the drawing script, operating points with every device's Vds and Vdsat at the three corners, and the wake
waveforms at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Magic's extraction counts metal 4 over metal 3 across every MIM although the top plate lies between,
       36.7 fF on a lone 20.24 um MIM (4.4%). About 73 fF of node 1's wiring was this, and the design sized on
       it, so silicon would sit 3 to 4% higher in cutoff than the signed-off netlist.
     - high
     - Sign-off, the design, the model and every bench read the project's own netlist
       (``extracted = "$core_netlist"``): Magic's, less what a lone MIM of each drawn size gets between its own
       plates, by ``fleet_biquad/mim_overlap.py`` in ``make extract``. It takes about 500 fF off 33 net pairs.
     - ``tests/test_mim_overlap.py`` on a lone extracted MIM, alone and with plain metal 4 over metal 3 beside it:
       the plate coupling goes and nothing else changes; every row on that netlist.
   * - R17
     - The differential nodes were not routed symmetrically: n1p ran 867 um of track and n1n 751 um, with 110.5
       against 87.5 fF to vss, so common mode turned into differential signal.
     - high
     - Each tier's left half is routed and mirrored with p and n exchanged, and a pair's tracks swap at the axis.
       ``make layout`` prints every pair's capacitance to each other net on both sides and fails beyond 2% or
       1 fF. The psrr and cmrr benches were run on the strip core and on the mirrored one.
     - ``make layout`` in CI; ``psrr`` and ``cmrr`` rows at every corner, extracted core, no mismatch.
   * - R18
     - Each trim array kept all p units on one side of its pair and all n units on the other, centroids 175 um
       apart, with bottom plates of 42.0 against 54.2 fF to vss.
     - medium
     - The p and n units are interleaved around the pair. Bits 1 and 2 share a centroid; bit 0, one unit a side,
       stands 33 and 71 um apart, which a mirrored plan cannot close.
     - the bottom-plate balance at codes 0 and 7 printed by ``make layout`` (75.89 against 75.79 fF and 40.00
       against 39.90 fF).
   * - R19
     - The core was a 1292 by 99 um strip, node 1 carried 224 fF of wiring and node 2 94 fF against its own 127 fF
       pair, and C1 and C2 stood 1 mm apart.
     - high
     - Three tiers of 745 by 256 um (2.9 to 1) with C1 and C2 central and facing each other, the units in mirrored
       rows. Node 2's wiring is 106.6 fF, above the required 50 fF, after 29 recorded attempts. About 50 fF of
       it lies inside the device pieces on node 2, so it stands in ``signoff/pending`` as node2_wiring.
     - ``make layout``'s printed size and node wiring; the ac rows on the redrawn core.
   * - R20
     - No device within a unit was interdigitated, and the halves of the fixed loads stood 34.1 um apart.
     - medium
     - Paired units split the input pair, tails and loads A B B A with dummies at the row ends. The three lone
       units are mirrored halves, A B A B.
     - the layout script's unit; the offset run of 20 samples.
   * - R21
     - The bias cascodes xsinkpc and xsinkmc ran in triode (Vds 0.038 V against Vdsat 0.141 V at ss_1v71_m40),
       their drains at vbp and vpm.
     - medium
     - The cascodes are gone and the sinks drain straight into vbp and vpm; the mirror cascode resistor went
       from 150 to 126 kohm so the remaining cascodes keep their margin at ff_1v89_85.
     - ``make headroom CORNER=X`` at the three corners and 1.0, 1.1 and 1.2 V input common mode, nothing flagged.
   * - R22
     - The CMFB error amplifier's sense pair had 8 to 12 mV above Vdsat at ss_1v71_m40 and entered triode at
       1.0 V input common mode.
     - medium
     - The pair runs at 10 uA/um (w = 2.5) and the PMOS diode and its dummy at 1.43 uA/um (w = 17.5), which
       leaves 59.6 mV at the worst point.
     - ``make headroom`` at 1.0 and 1.2 V input common mode.
   * - R23
     - At wake the integrating nodes swung near rail to rail and the on-state trim nodes reached -0.27 V,
       because the PMOS loads came up before the tails and the CMFB.
     - medium
     - A start-up order in the bias and first-order cell: vbp is held until vbn is up, the power-down
       clamps release once the loads conduct, a time-windowed catch holds node 2 until node 1 is up, and node 3
       is released after node 2. The trim pull-downs were shortened to l = 1 to hold the on-state switch nodes.
     - wake bench at codes 0 and 7 and rows ``startup_node_low``, ``startup_node_high`` and
       ``startup_forward_bias`` at every corner.
   * - R24
     - The IREF switch had 12 mV of overdrive at ss_1v71_m40 against a comment claiming 0.15 V.
     - low
     - The switch opens the common source of the reference and its mirrors, with full gate drive.
     - ``make headroom`` switch overdrive, flagged under 200 mV.
   * - R25
     - The strip core's 2.92 to 1 aspect came from supply rails widened to keep it; at the width their current
       needs the core was 3.23 to 1, with about 28% of its area empty.
     - high
     - A two-dimensional plan of rows facing channels, whose height is what its devices and tracks need, with
       rails at the widths of the README's table.
     - ``make layout``'s printed size, 254.1 by 425.2 um.
   * - R26
     - 1,359 lines of layout code for one core, most of it a placer, a track packer, a channel fitter, a router
       and a device-count check beside LVS.
     - high
     - Each drawn block is one short Magic script with its floor plan as a table of its left half, one mirror
       loop, fixed tracks and written straps; Magic's DRC and netgen's LVS do the checking. The scripts of the core
       and the buffer pair hold 924 lines.
     - The scripts under ``layout/``, and DRC and LVS in ``signoff/biquad.toml`` and ``signoff/buffer.toml``.
   * - R27
     - The pending reason for node 2 put 50 fF inside the device pieces, where a hierarchical extraction found
       28.4 fF, and all six node 2 units stood in one row with 620 um of routing a side.
     - high
     - Node 2's units, CMFB, C2 and trim array grouped around their own channels, with the n1 tracks apart.
       Node 2 stays at 174.8 fF after three attempts on the plan, and the reason gives the coupling as extracted.
     - ``make layout``'s node wiring, and the row node2_wiring of ``signoff/pending``.
   * - R28
     - The lone units were drawn as halves on either side of the axis, so their source nets carried 69 to 78 fF
       against 27.9 to 32.0 fF on a paired unit.
     - high
     - Every unit is the same cell, and each lone unit is drawn whole on the axis.
     - ``make layout``'s source-node table, every unit within 2% or 1 fF of the median.
   * - R29
     - Trim bit 0 was not common-centroid, its sides 70.8 um apart on node 1 and 33.4 um on node 2.
     - medium
     - Half units, two a side for bit 0, in columns whose two sides share one centroid.
     - ``make layout``'s centroid report, every bit at 0.000 um.
   * - R30
     - Entering power-down drove the trim switch nodes to -0.39 to -0.85 V and left the off bits' nodes below VSS
       through power-down; no bench took EN low after operation.
     - high
     - An entry in steps from the bias block: trim switch nodes held first, tails and loads ramped down together
       with the CMFB active, then a bounded discharge; the off bits released before the nodes rise at wake.
     - The wake bench's burst (wake, operation, power-down, wake again) at every corner and codes 0, 3 and 7, rows
       ``startup_node_low``, ``startup_node_high`` and ``startup_forward_bias``. Two rows still miss at ff_1v89_85
       and stand in ``signoff/pending``, with the entry's length (entry_duration).
   * - R31
     - PSRR and CMRR were published from runs with no mismatch; with 20 mismatch samples the worst are 44.5 and
       55.0 dB, and no row states VDD to output common mode.
     - medium
     - Not built yet.
     - The row mismatch_rejection of ``signoff/pending``.
   * - R32
     - The first-order catch released on a timer after the output had settled, and wake was judged at the design
       code only.
     - medium
     - The catch ends on node 1's level; wake is the worst of codes 0, the design code and 7.
     - The wake bench at every corner and three codes.
   * - R33
     - The CMFB comments did not match the operating point, and the nodes sat 63 mV under the reference.
     - low
     - The diode and its dummy sized alike at half the tail, which puts the nodes 4.5 to 8 mV under the reference at
       tt, and the comments rewritten to the operating point.
     - ``make headroom``, and the comments in ``circuit/cmfb.spice`` and ``circuit/buffer.spice``; the bias
       block's mirror comments stand as bias_comments in ``signoff/pending``.
   * - R34
     - The trim range was used up at the temperature ends, and the Monte Carlo's yield was taken at 27 C only.
     - medium
     - Half units with a step of 0.09 and the range centred on the spread that ``make design`` computes from the
       characterisation at ss_1v71_85 and ff_1v89_m40; the Monte Carlo runs at each corner's temperature ends.
     - ``make sweeps`` (``runs/cutoff_monte_carlo.csv``) and the datasheet's trim section.
   * - R35
     - The model Monte Carlo drew only the unit's Gm and MIM mismatch, and its sigma of f-3dB was half the
       transistors'.
     - medium
     - Each unit's tau2 and output conductance drawn from the 20-sample unit run, and the bias mirrors added.
     - ``tests/test_sweeps.py``, the model's sigma inside the chi-squared interval of the transistors'.
   * - R36
     - The sweep digests left out the extracted netlist and the characterisation tables, ``make model`` printed no
       table on a miss, and the spread was copied by hand.
     - medium
     - ``make model`` and ``make sweeps`` depend on the extracted core, the digests cover it and the tables,
       ``make model`` prints its table before the verdict, and ``make design`` computes the spread.
     - ``tests/test_sweeps.py``; the crossings rerun stands as crossings_rerun in ``signoff/pending``.
   * - R37
     - The trim code was held once per part, and the untrimmed error, power-down current and forward bias were
       given for one temperature, code or power-down length.
     - low
     - Each figure names its condition.
     - ``make datasheet``, ``signoff/pending``.
