# fleet-biquad

fleet-biquad is a hard-macro, third-order Gm-C low-pass filter with a 100 MHz Butterworth cutoff, on SKY130 with 1.8 V devices. It sits in the receive path of a network PHY, ahead of a 400 MS/s ADC, and powers down between bursts. A normal biquad with its damping shared by both integrators is followed by a first-order cell. Every transconductor is a whole number of one unit transconductor, and the integrating capacitors are predistorted analytically for each integrator's tau1 (finite A0) and tau2 (second pole), following "Gm/C Filtering", sections 3.3, 4.3 and 8.1. A 3-bit capacitor trim on every integrating node takes up process and temperature. Its range is centred on the spread of the unit's Gm over MIM capacitance between the slow corner at 85 C and the fast corner at -40 C, so the typical corner sits near 97 MHz at the design code 3.

```
           +------------------------------- biquad ---------------------------------+  first_order
 INP/INN --|-> Gm01 (4) --> node 1 (C1, trim, CMFB) --> Gm12 (2) --> node 2 (C2, ...) |--> Gm03 --> node 3 --> buffer --> OUTP/OUTN
           |              Gm11 (1) damping <------ Gm21 (3) ------  Gm22 (1) damping |      Gm33 damping      (lvt followers)
           +------------------------------------------------------------------------+
 IREF, EN --> bias (cascoded mirrors, power-down clamps, common-mode reference) --> every block
 TRIM[2:0] --> the three trim arrays
```

## Results

The figures below come from `signoff sim signoff/filter.toml ac hd3 noise wake standby cmfb -j 8` at the three locked corners, after `make layout`: the whole filter in ngspice with the biquad core drawn and extracted by Magic (capacitance only) and the bias, first-order cell and buffers as schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_1v71_m40 (ss, 1.71 V, -40 C, res and cap high) and ff_1v89_85 (ff, 1.89 V, 85 C, res and cap low), and the ac rows run each corner at -40, 27 and 85 C. CI's `signoff run` repeats these benches. `doc/datasheet.rst` gives every corner, and `doc/design_notes.rst` the runs at the specification's other crossings (`make crossings`).

| row | limit | worst | where | bench |
|---|---|---|---|---|
| f-3dB after trim (best of 8 codes) | 94 to 106 MHz | 96.30 MHz | tt at 85 C | ac |
| Butterworth deviation, DC to f-3dB | at most 0.8 dB | 0.204 dB | ff_1v89_85 at 85 C | ac |
| f-3dB at the design code, tt | 94 to 106 MHz | 96.99 MHz | tt | ac |
| untrimmed f-3dB error (stretch) | -20 to 20 % | -8.7 % | ss_1v71_m40 | ac |
| HD3, 300 mVppd at 20 MHz | at most -35 dBc | -43.73 dBc | ss_1v71_m40 | hd3 |
| HD3 (stretch) | at most -40 dBc | -43.73 dBc | ss_1v71_m40 | hd3 |
| output noise, 1 kHz to 200 MHz | at most 600 uVrms | 299 uVrms | ff_1v89_85 | noise |
| active power | at most 9 mW | 6.64 mW | tt | hd3 |
| power-down current, VDD and IREF pins, clock running | at most 2 uA | 0.289 uA | ff_1v89_85 | standby |
| wake-up to 2% amplitude and 20 mV common mode | at most 500 ns | 172 ns | ss_1v71_m40 | wake |
| passband gain, pins to pins | -1 to 1 dB | 0.30 dB | ss_1v71_m40 | wake |
| CMFB phase margin, every node at codes 0 and 7 | at least 45 deg | 74.3 deg | ff_1v89_85 | cmfb |
| core CMFB phase margin, extracted core alone | at least 45 deg | 70.6 deg | ff_1v89_85 | core_cmfb (`signoff/biquad.toml`) |
| output offset before trim, 3 sigma of 20 samples | reported | -17.3 to 15.9 mV | tt | offset |
| model f-3dB against the transistors | at most 4 % | not measured | | model, not built |

The offset comes mostly from the matching of the first-order cell's two unit transconductors, Gm03 and Gm33, which give about 62% of its variance. Node 3 has one unit in each direction, so a unit's input-referred offset reaches the output almost whole (0.94 mV per mV), while units on nodes 1 and 2 are divided down by the biquad's loop (0.26 and 0.15). Within a unit the input pair, the fixed PMOS loads and the split tail weigh about equally, and the lvt output followers add 15%. The CMFBs, the bias and the trim arrays add nothing. These shares come from `make offset-share` (threshold sensitivity of every transistor at tt on the schematic, times the kit's mismatch), which predicts 4.4 mV sigma against 5.5 mV from the 20 samples of `signoff sim signoff/filter.toml offset --corner tt --samples 20` with the extracted core.

`make layout` predicts 97.3 MHz at the design code from the typical characterisation and the extracted wiring, against 97.0 MHz from the transistors at tt. That prediction comes from the linear model in `fleet_biquad/model.py`, not from a sign-off bench. What is not met or not built stands in `signoff/pending`, which CI prints.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C |
| inp, inn | input | differential input, common mode 1.1 V, driven from 100 ohm differential |
| outp, outn | output | source-follower outputs, each loaded by a sampling switch and 0.5 pF |
| en | input | high for operation, low for power-down, CMOS level |
| trim0, trim1, trim2 | input | static binary trim code, CMOS levels |
| iref | input | 20 uA reference current sunk by the macro; the path opens in power-down |

EN and TRIM must be full CMOS levels. A pin held at mid-rail draws crowbar current in its input inverter and leaves a trim switch half on.

The macro has no clocked logic. EN and TRIM are static levels buffered by transistor-level inverters, so the sign-off tool's logic checks (reset test, OpenROAD flow, logic fault) do not apply.

## Layout

The biquad core (units, integrating capacitor pairs, trim arrays and CMFBs of nodes 1 and 2) is drawn by `layout/biquad.tcl` in Magic from the kit's device generators, with its device sizes read from the netlists and `design/filter.spice` at draw time. The 11 units stand in one row with a dummy unit at each end, and each integrating pair is one block with its trim array and dummy capacitors. The core measures about 1292 by 99 um. Sign-off finds no DRC error in Magic's rules or the kit's KLayout deck, and netgen matches it to `circuit/biquad.spice`. The rest of the macro is not drawn yet.

![biquad core](doc/biquad_layout.png)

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
| `make design` | reads `build/char/tt.csv` and writes `design/filter.spice` with the estimated wiring |
| `make layout` | `make design`, then draws and extracts the core, reruns the design with the extracted wiring of nodes 1 and 2, and draws and extracts again; CI checks that it reproduces the committed `design/filter.spice` |
| `make typical` | the main benches at tt, printing each row's figure |
| `make crossings` | every bench but the offset run at the crossings beyond the locked corners (`benches/crossings.toml`), outside CI |
| `make offset-share` | each block's share of the output offset at tt |
| `make plots`, `make layout-image` | `doc/response.png` from the ac runs of the last `signoff run`, and `doc/biquad_layout.png` |

## Files

| path | content |
|---|---|
| circuit/ | one subcircuit a file: ota, cmfb, bias, buffer, trim, biquad, first_order, filter |
| design/filter.spice | the generated design: capacitor and trim sizes, unit multiples, design trim code |
| layout/ | the Magic script of the biquad core and the image script |
| benches/ | ngspice decks: ac, hd3, noise, wake, standby, cmfb, core_cmfb, offset, offset_share, the characterisation decks and the crossings configuration |
| fleet_biquad/ | pole equations, linear model, design, characterisation, extraction reader, layout device list, measurements and the benches' post steps |
| signoff/ | the sign-off configurations of the filter (kind models) and the core (kind analog), the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet, design review, design notes and plots |
