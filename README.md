# fleet-biquad

fleet-biquad is a hard-macro, third-order Gm-C low-pass filter with a 100 MHz Butterworth cutoff, on SKY130 with 1.8 V devices. It sits in the receive path of a network PHY, ahead of a 400 MS/s ADC, and powers down between bursts. A normal biquad with its damping shared by both integrators is followed by a first-order cell. Every transconductor is a whole number of one unit transconductor, and the integrating capacitors are predistorted analytically for each integrator's tau1 (finite A0) and tau2 (second pole), following "Gm/C Filtering", sections 3.3, 4.3 and 8.1. A 3-bit capacitor trim on every integrating node takes up process and temperature. Its code is the best one at the die's present temperature and is chosen again as the temperature moves, since a code held from its best at 27 C leaves the 94 to 106 MHz window at -40 C and at 85 C at every locked corner (`runs/trim_code_corner.csv`). Its range is centred on the spread of the unit's Gm over MIM capacitance between the slow corner at 85 C and the fast corner at -40 C, so the typical corner sits near 97.4 MHz at the design code 3.

```
           +------------------------------- biquad ---------------------------------+  first_order
 INP/INN --|-> Gm01 (4) --> node 1 (C1, trim, CMFB) --> Gm12 (2) --> node 2 (C2, ...) |--> Gm03 --> node 3 --> buffer --> OUTP/OUTN
           |              Gm11 (1) damping <------ Gm21 (3) ------  Gm22 (1) damping |      Gm33 damping      (lvt followers)
           +------------------------------------------------------------------------+
 IREF, EN --> bias (cascoded mirrors, start-up order, power-down clamps, common-mode reference) --> every block
 TRIM[2:0] --> the three trim arrays
```

## Results

The figures below, but for the untrimmed row, come from CI's `signoff run` of `signoff/filter.toml`, `signoff/biquad.toml` and `signoff/buffer.toml` on this tree, after `make layout`: the whole filter in ngspice with the biquad core drawn and extracted (capacitance only, Magic's netlist less the MIM overlap described under Layout) and the bias, first-order cell and buffers as schematics with estimated wire loads; the buffer pair's own configuration takes its drawn layout through DRC and LVS. The corners are tt (1.8 V, 27 C), ss_1v71_m40 (ss, 1.71 V, -40 C, res and cap high) and ff_1v89_85 (ff, 1.89 V, 85 C, res and cap low), and the ac rows run each corner at -40, 27 and 85 C. `signoff/biquad.toml` ends in SIGNOFF PASS; `signoff/filter.toml` and `signoff/buffer.toml` end in SIGNOFF OPEN, with only rows of `signoff/pending` failing. CI's whole run on a clean clone took 23 min 40 s. `doc/datasheet.rst` gives every row at every corner with its margin (`make datasheet`), and `doc/design_notes.rst` the runs at the specification's other crossings (`make crossings`, run on an earlier tree).

| row | limit | worst | where | bench |
|---|---|---|---|---|
| f-3dB after trim (best of 8 codes) | 94 to 106 MHz | 97.32 MHz | tt at 85 C | ac |
| Butterworth deviation, DC to f-3dB | at most 0.8 dB | 0.279 dB | ff_1v89_85 at 85 C | ac |
| f-3dB at the design code, tt | 94 to 106 MHz | 97.36 MHz | tt | ac |
| untrimmed f-3dB error at the design code (stretch) | -20 to 20 % | -24.6 % and 32.1 %, missed | ss_1v71_m40 at 85 C, ff_1v89_85 at -40 C | ac (`runs/trim_code_corner.csv`) |
| HD3, 300 mVppd at 20 MHz | at most -35 dBc | -43.99 dBc | ss_1v71_m40 | hd3 |
| HD3 (stretch) | at most -40 dBc | -43.99 dBc | ss_1v71_m40 | hd3 |
| output noise, 1 kHz to 200 MHz | at most 600 uVrms | 302 uVrms | ff_1v89_85 | noise |
| active power | at most 9 mW | 6.74 mW | tt | hd3 |
| power-down current, VDD and IREF pins, clock running, design code 3 (lower codes draw more) | at most 2 uA | 0.108 uA | ff_1v89_85 | standby |
| wake-up to 2% amplitude and 20 mV common mode, worst of both wakes at codes 0, 3 and 7 | at most 500 ns | 266.0 ns | ss_1v71_m40 | wake |
| passband gain, pins to pins | -1 to 1 dB | 0.31 dB | ss_1v71_m40 | wake |
| model f-3dB against the transistors, largest of 8 codes | at most 4 % | 1.52 % | ff_1v89_85 | model |
| CMFB phase margin, every node at codes 0 and 7 | at least 45 deg | 64.7 deg | ff_1v89_85 | cmfb |
| core CMFB phase margin, extracted core alone | at least 45 deg | 62.5 deg | ff_1v89_85 | core_cmfb (`signoff/biquad.toml`) |
| integrating nodes after first reaching 0.6 V at wake, codes 0, 3 and 7 | 0.6 to 1.6 V | 0.593 to 1.418 V, missed (pending) | ff_1v89_85 | wake |
| forward bias of any junction on those nodes, the trim switch nodes and the unit source nodes, after EN low for 450 ns | at most 0.1 V | 0.1003 V, missed (pending) | ff_1v89_85 | wake |
| output offset before trim, 3 sigma of 20 samples | reported | -13.48 to 14.55 mV | tt | offset |
| supply rejection, 1 to 200 MHz, no mismatch | reported | 65.1 dB | ff_1v89_85 | psrr |
| common-mode rejection, 1 to 200 MHz, no mismatch | reported | 67.0 dB | ff_1v89_85 | cmrr |
| attenuation at 300 MHz, the first alias at 400 MS/s | reported | 28.1 dB | ss_1v71_m40 | ac |
| buffer sampled-value error at the end of the 1.2 ns track phase | at most 1 mV | 3.02 mV, missed (pending) | tt | buffer_settling (`signoff/buffer.toml`) |

The three start-up rows and the psrr, cmrr and alias rows are the project's own, in `signoff/filter.toml`; the others are the specification's. The start-up window opens when a node first reaches 0.6 V after enable, so a node that never falls back reads 0.600 V. The forward-bias figure is for a power-down that outlasts the entry's discharge of the integrating nodes, as the wake bench's 450 ns does at every locked corner. A wake that comes before that discharge ends forward-biases the off bits' trim switch junctions far beyond 0.1 V at every locked corner and fails the row; no bench takes that case yet, so no figure is given for it.

Sign-off judges the untrimmed error at each corner's own temperature only, where it reads -2.6 % at tt, -8.7 % at ss_1v71_m40 and 6.8 % at ff_1v89_85. At the design code over -40, 27 and 85 C the trim record reads 9.3, -2.6 and -10.5 % at tt, -8.7, -18.2 and -24.6 % at ss_1v71_m40, and 32.1, 16.8 and 6.8 % at ff_1v89_85, so the stretch row is missed at ss_1v71_m40 at 85 C and ff_1v89_85 at -40 C. A stretch row gates nothing.

The model (`fleet_biquad/model.py`, fitted in `fleet_biquad/fit.py`) takes the unit's Gm, output conductance and second pole, the node and input capacitances, the trim switch resistance and the buffer's gain and pole from the characterisation at the same corner, and the node and trim wiring from the extracted core; it never reads the whole filter's response. `make model CORNER=X` prints its f-3dB and Butterworth deviation at every code against the transistors.

The long jobs are recorded in `runs/` by `make sweeps` (50 min 20 s with `JOBS=5`, so CI does not run them), each with its command, corners and a digest of the files it simulated, which `tests/test_sweeps.py` checks against the tree:

| record | content | result |
|---|---|---|
| `runs/trim_code_corner.csv` | f-3dB at every code, each corner at -40, 27 and 85 C | trimmed 97.32 to 101.79 MHz; codes 0 and 7 are used at ss_1v71_m40 at 85 C and ff_1v89_85 at -40 C |
| `runs/cutoff_monte_carlo.csv` | model Monte Carlo at tt, 2000 samples, seed 1, process and mismatch from the kit, each unit's Gm, output conductance and tau2 and the bias lines' shift from 20-sample runs | 76.05% within 94 to 106 MHz untrimmed, 100% trimmed; mismatch sigma 2.00 MHz in the model against 1.52 MHz from 20 transistor samples (95% interval 1.15 to 2.21 MHz) |
| `runs/cutoff_temperature_ends.csv` | model Monte Carlo of mismatch at each locked corner's -40 and 85 C, 2000 samples a corner | 100% trimmed within 94 to 106 MHz at all six ends (94.47 to 105.54 MHz); no bias sample left its loads off |
| `runs/hd3_amplitude.csv` | HD3 from 50 to 600 mVppd at 20 MHz, each corner | -35 dBc at 0.487, 0.448 and 0.515 Vppd at tt, ss_1v71_m40 and ff_1v89_85 |
| `runs/hd3_tone.csv` | HD3 from 5 to 40 MHz at 300 mVppd, each corner | -54.8 to -59.1 dBc at 5 MHz, -40.4 to -42.0 dBc at 40 MHz |

The model's mismatch sigma lies inside the 95% chi-squared interval of the transistors', which `tests/test_sweeps.py` checks. Most of it comes from the bias lines (1.95 MHz of the 2.00 MHz).

What is not met or not built stands in `signoff/pending`, which CI prints, each row with its best figure. Not met: node 2's wiring on the drawn core (174.8 fF against a required value below 50 fF), the buffer's sampled-value error (2.97 to 3.02 mV against 1 mV), active power against the 6.3 mW target (6.74 mW at tt), two start-up rows (node 3 at 0.593 V against 0.6 V at ff_1v89_85, and a forward bias of 0.1003 V against 0.1 V at ff_1v89_85 after a 450 ns power-down and far beyond 0.1 V at every locked corner after a wake that interrupts the entry), the CMFB pairs' headroom at ss_1v71_m40 and the untrimmed stretch row at ss_1v71_m40 at 85 C and ff_1v89_85 at -40 C. Not built: the first-order cell's and the bias block's layout, the assembled macro with its LEF and configuration, the psrr and cmrr rows over mismatch, and the datasheet's macro items.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C |
| inp, inn | input | differential input, common mode 1.0 to 1.2 V, driven from 100 ohm differential |
| outp, outn | output | source-follower outputs, each loaded by a sampling switch and 0.5 pF |
| en | input | high for operation, low for power-down, CMOS level |
| trim0, trim1, trim2 | input | static binary trim code, CMOS levels |
| iref | input | 20 uA reference current sunk by the macro; in power-down the pin rises to its source's compliance and draws no current |

EN and TRIM must be full CMOS levels. A pin held at mid-rail draws crowbar current in its input inverter and leaves a trim switch half on.

The macro has no clocked logic. EN and TRIM are static levels buffered by transistor-level inverters, so the sign-off tool's logic checks (reset test, OpenROAD flow, logic fault) do not apply.

## Layout

The biquad core (units, integrating capacitor pairs, trim arrays and CMFBs of nodes 1 and 2) is drawn in Magic from the kit's device generators. Each block is one script whose floor plan is a table of its left half, drawn once and then mirrored with every p and n net exchanged; tracks stand at fixed heights in a chosen order, and each pin runs straight to its track. There is no placer or router, and netgen's LVS is the only device check.

| script | draws |
|---|---|
| `layout/draw.tcl` | the shared procedures: the mirror, kit cells, transistor pieces on their straps, the crossing of a pair at the axis |
| `layout/unit.tcl` | the unit transconductor, sizes from `circuit/ota.spice` |
| `layout/cmfb.tcl` | the CMFB, sizes from `circuit/cmfb.spice` |
| `layout/trim.tcl` | a trim array, sizes from `circuit/trim.spice` and `design/filter.spice` |
| `layout/biquad.tcl` | the core: the integrating capacitors, the rows, channels and links |
| `layout/positions.tcl` | each trim array flattened and extracted alone, for its capacitors' positions |
| `layout/buffer.tcl` | the pair of output buffers, drawn alone for `signoff/buffer.toml` |

The core is 254.1 by 425.2 um (1.67 to 1). From the bottom, node 2's CMFB faces a channel shared with a row of Gm21 units (one lone, centred), which stands back to back with the row of Gm12 units and the centred Gm22; that row faces a channel shared with C2 and its trim array. Node 1's input units and the centred Gm11 face a channel shared with C1 and its trim array, and node 1's CMFB faces a channel of its own at the top. Node 1's tracks and links run in the node 2 channels only where the Gm12 inputs and Gm21 outputs need them, with supply and bias tracks between them and node 2's. Each pair crosses the axis once, in one channel.

Every unit is the same cell, so a lone unit has the surroundings of a paired one. Each half of a unit holds two pieces of each device of the pair, tails and loads, A B B A from the axis outward, with a dummy at each row's end, and the degeneration resistor and lead capacitors stand on the axis. Each trim bit's half units stand in columns, p in the even rows and n in the odd ones, so the two sides of every bit, bit 0 included, share one centroid. The CMFB's sense pair and its diode and dummy are mirrored into each other; its hold latch is drawn once.

| supply | width | current it carries |
|---|---|---|
| unit rails, metal 1 | 0.8 um | 0.53 mA at each end of the five-unit row (0.21 mA a unit), against 2.24 mA that 0.8 um carries; about 4 mV of drop |
| vss and vdd links at the core's ends, metal 3 | 1.6 um | 1.2 mA a side of the core's 2.4 mA, against 10.9 mA that 1.6 um carries; the width keeps the drop over the core's height under 10 mV |

`make layout` prints each node's floating-equivalent wiring, each differential pair's capacitance to every other net on both sides (failing beyond 2% or 1 fF), every unit's capacitance on its source nodes against the units' median (failing beyond 2% or 1 fF) and each trim bit's centroid distance, taken from Magic's extraction of the array alone (failing beyond 0.01 um). On this tree node 1 carries 389.4 fF and node 2 174.8 fF, against the required value below 50 fF for node 2 (a row of `signoff/pending`); the units' source nodes lie within 0.3% of their median and every trim bit's centroids coincide, and no pair item is apart. Sign-off of `signoff/biquad.toml` finds no DRC error in Magic's rules or the kit's KLayout deck, and netgen matches the core to `circuit/biquad.spice`.

Magic's extraction of the kit counts metal 4 over metal 3 across every MIM, although the top plate lies between the two metals: a lone 20.24 um MIM gets 36.7 fF between its own plates, 4.4% of its capacitance, which the MIM model already holds. `make extract` therefore draws each MIM size of the core alone, extracts it with `signoff extract`, and takes what that lone MIM gets between its plates off the capacitance between the two nets of every MIM of that size (`fleet_biquad/mim_overlap.py`). It removes 548.8 fF over 35 net pairs of the current core and changes nothing else, which `tests/test_mim_overlap.py` shows on a lone MIM with and without plain metal 4 over metal 3 beside it. Sign-off (`extracted = "$core_netlist"` on the core in both configurations), the design, the model and every bench read that netlist, `build/layout/biquad_extracted.spice`.

![biquad core](doc/biquad_layout.png)

## Planted faults

| fault | slip | caught by | figure in CI's run |
|---|---|---|---|
| cmfb_polarity | the CMFB error amplifier's inputs swapped | spec:cmfb_phase_margin | -139.2 deg at ss_1v71_m40 |
| degeneration_half_length | the unit's degeneration resistor at half its length, the core redrawn from it | spec:response_typical | 112.6 MHz at tt |
| model_core_wiring | the model bench reads the core from its schematic and loses the drawn wiring | spec:model_agreement | 16.93% at ff_1v89_85 |
| capacitor_pair | xc1b drawn as the mirror of xc1a with its plates led to the other tracks, so both top plates sit on n1p | lvs (`signoff/biquad.toml`) | 45 MIMs in the layout against 46 |
| follower_well_tie | the followers' p-well taps left unconnected, so their bodies no longer sit on the outputs | lvs (`signoff/buffer.toml`) | 10 nets in the layout against 8, each follower body on a floating well |

Each is a patch in `tests/faults/` that sign-off applies to a copy of the project.

## Running

The project needs the `signoff` command of this machine, ngspice 45, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF OPEN means that everything failing stands in `signoff/pending`. The Python packages are numpy, scipy, matplotlib and pytest (`python3 -m pip install -r requirements.txt`).

The design, the drawn core and the design again on its extracted wiring:

```
make layout
```

Tests and sign-off on every configuration in `signoff/`:

```
make check
```

| target | what it does |
|---|---|
| `make char CORNER=NAME` | characterises the unit transconductor and the blocks around it at one locked corner into `build/char/NAME.csv` |
| `make tables` | the characterisation at every corner that `runs/` read, whose contents the records' digests cover; `make check` makes it first |
| `make design` | reads `build/char/tt.csv` and writes `design/filter.spice` with the estimated wiring |
| `make layout` | `make design` and `make buffer`, then draws and extracts the core, reruns the design with the extracted wiring of nodes 1 and 2, and draws and extracts again; CI checks that it reproduces the committed `design/filter.spice` |
| `make buffer` | draws the pair of output buffers into `build/buffer/buffers.gds` for `signoff/buffer.toml` |
| `make typical` | the main benches at tt, printing each row's figure |
| `make crossings` | every bench but the offset run at the crossings beyond the locked corners (`benches/crossings.toml`), outside CI |
| `make offset-share` | each block's share of the output offset at tt |
| `make model CORNER=NAME` | the model fitted to the blocks at one corner against the whole filter's transistors at every code |
| `make sweeps JOBS=N` | the long jobs of `runs/`: trim code against corner, the model Monte Carlo of cutoff, HD3 against level and tone |
| `make headroom CORNER=NAME` | Vds less Vdsat of every saturated device and the overdrive of every switch that is on, at 1.0, 1.1 and 1.2 V input common mode, on the schematic |
| `make junctions CORNER=NAME` | the follower's well junction expressions against the kit's diodes, in small signal |
| `make plots`, `make datasheet`, `make layout-image` | the datasheet's plots and its characteristics table from the last `signoff run` and `runs/`, and `doc/biquad_layout.png` |

## Files

| path | content |
|---|---|
| circuit/ | one subcircuit a file: ota, cmfb, bias, buffer, trim, biquad, first_order, filter |
| design/filter.spice | the generated design: capacitor and trim sizes, unit multiples, design trim code |
| layout/ | the Magic scripts of the biquad core and its cells, of the buffer pair, the lone MIM script and the image script |
| benches/ | ngspice decks: ac, hd3, noise, wake, standby, cmfb, core_cmfb, psrr, cmrr, offset, offset_share, headroom, the characterisation decks, and the crossings and headroom configurations |
| fleet_biquad/ | pole equations, linear model and its fit, design, characterisation, extraction reader, MIM correction, layout plan, headroom report, well junction check, sweeps, plots, datasheet table, measurements and the benches' post steps |
| runs/ | the records of `make sweeps` and their configuration |
| signoff/ | the sign-off configurations of the filter (kind models) and the core (kind analog), the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet, design review, design notes and plots |
