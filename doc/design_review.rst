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
