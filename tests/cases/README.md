# Test cases

| file | what it is |
|---|---|
| rc_ladder.sp | a two-section RC ladder (1 kohm, 1 pF) whose f-3dB is 59.57 MHz; the tests run it in ngspice and read its tables |
| poly_resistor_noise.sp | one kit res_high_po of the unit's degeneration size, fed 1 uA, at -40, 27 and 85 C; the tests hold its noise to 4kTR at its operating-point value |
| char_example.csv | a characterisation table of round, hand-chosen figures near the unit's, for the design tests |
| extracted_core.spice | a short flat netlist in the form Magic extracts, with wiring capacitors on the integrating nodes, for the extraction reader tests |
| extracted_loops.spice | a short flat netlist with CMFB-driven loads, for the tests that open the core's loops |
| extracted_units.spice | a short flat netlist with two units' degeneration resistors and their source nodes' wiring, one unit named and one left unnamed, for the source node report |
| trim_positions.ext | a two-bit trim array's capacitors written by hand in the form of Magic's .ext file, each bit's sides placed about one centre, for the centroid report |
| extracted_pairs.spice | a short flat netlist with the differential nets' wiring to vss, to each other and to unnamed nets, some sides equal and some not, for the balance tests |
| wired_mim.tcl | a Magic script that draws one 20.24 um MIM of the kit's generator whose two plates also meet as plain metal 4 over metal 3 beside it, for the MIM overlap test |
| core_netlist.spice | a schematic block followed by a small extracted core with wiring on its trim arrays' switch sides, for the model's reading of the core |
| headroom/ | a display listing and three operating points (1.0, 1.1 and 1.2 V input common mode) of five filter devices, cut from a headroom run at ss_1v71_m40, for the headroom report tests |
| wake/ | raw_file.sp, a deck whose binary raw file the raw reader tests read |
