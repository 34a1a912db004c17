# fleet-biquad

fleet-biquad is a hard-macro, third-order Gm-C low-pass filter with a 100 MHz Butterworth cutoff, on SKY130 with 1.8 V devices. It sits in the receive path of a network PHY, ahead of a 400 MS/s ADC, and powers down between bursts. A normal biquad with its damping shared by both integrators is followed by a first-order cell. Every transconductor is a whole number of one unit transconductor, and the integrating capacitors are predistorted analytically for each integrator's tau1 (finite A0) and tau2 (second pole), following "Gm/C Filtering", sections 3.3, 4.3 and 8.1. A 3-bit capacitor trim on every integrating node takes up process and temperature.

```
           +------------------------------- biquad ---------------------------------+  first_order
 INP/INN --|-> Gm01 (4) --> node 1 (C1, trim, CMFB) --> Gm12 (2) --> node 2 (C2, ...) |--> Gm03 --> node 3 --> buffer --> OUTP/OUTN
           |              Gm11 (1) damping <------ Gm21 (3) ------  Gm22 (1) damping |      Gm33 damping      (lvt followers)
           +------------------------------------------------------------------------+
 IREF, EN --> bias (cascoded mirrors, power-down clamps, common-mode reference) --> every block
 TRIM[2:0] --> the three trim arrays
```

## Results

All figures below come from one `signoff run signoff/filter.toml` on the schematic netlists (every block as transistors, estimated wire loads, no layout extracted yet). The corners are tt (1.8 V, 27 C), ss_1v71_m40 (ss, 1.71 V, -40 C, res and cap high) and ff_1v89_85 (ff, 1.89 V, 85 C, res and cap low). The ac rows also run each corner at -40, 27 and 85 C.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| f-3dB after trim (best of 8 codes) | 94 to 106 MHz | 105.27 MHz | ff_1v89_85 at -40 C | ac |
| Butterworth deviation, DC to f-3dB | at most 0.8 dB | 0.132 dB | ss_1v71_m40 at -40 C | ac |
| f-3dB at the design code, tt | 94 to 106 MHz | 101.47 MHz | tt | ac |
| untrimmed f-3dB error (stretch) | -20 to 20 % | 12.0 % | ff_1v89_85 | ac |
| HD3, 300 mVppd at 20 MHz | at most -35 dBc | -43.97 dBc | ss_1v71_m40 | hd3 |
| HD3 (stretch) | at most -40 dBc | -43.97 dBc | ss_1v71_m40 | hd3 |
| output noise, 1 kHz to 200 MHz | at most 600 uVrms | 302 uVrms | ff_1v89_85 | noise |
| active power | at most 9 mW | 6.64 mW | tt | hd3 |
| power-down current, VDD and IREF pins | at most 2 uA | 0.28 uA | ff_1v89_85 | standby |
| wake-up to 2% amplitude and 20 mV common mode | at most 500 ns | 202 ns | ss_1v71_m40 | wake |
| passband gain, pins to pins | -1 to 1 dB | 0.29 dB | ss_1v71_m40 | wake |
| CMFB phase margin, every node at codes 0 and 7 | at least 45 deg | 98 deg | ff_1v89_85 | cmfb |
| output offset before trim, 3 sigma of 20 samples | reported | -7.8 to 12.1 mV | tt | offset |
| model f-3dB against the transistors | at most 4 % | not measured | | model, not built |

The f-3dB and Butterworth rows are held by the specification on the extracted core, which is not drawn yet. What is not met or not built stands in `signoff/pending`, which CI prints.

`make design` predicts 99.5 MHz at the design code from the typical characterisation; the transistors give 101.5 MHz at tt. That prediction comes from the linear model in `fleet_biquad/model.py`, not from a sign-off bench.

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

## Running

The project needs the `signoff` command of this machine, ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything failing stands in `signoff/pending`. The Python packages are numpy, scipy, matplotlib and pytest (`python3 -m pip install -r requirements.txt`).

Design and the typical benches, printing each row's figure:

```
make typical
```

Tests and sign-off on every configuration in `signoff/`:

```
make check
```

`make char CORNER=NAME` characterises the unit transconductor and the blocks around it at one of the locked corners and writes `build/char/NAME.csv`. `make design` reads `build/char/tt.csv` and writes `design/filter.spice`, which is committed and which CI checks for reproduction.

## Files

| path | content |
|---|---|
| circuit/ | one subcircuit a file: ota, cmfb, bias, buffer, trim, biquad, first_order, filter |
| design/filter.spice | the generated design: capacitor and trim sizes, unit multiples, design trim code |
| benches/ | ngspice decks: ac, hd3, noise, wake, standby, cmfb, offset, and the characterisation decks |
| fleet_biquad/ | pole equations, linear model, design, characterisation, measurements and the benches' post steps |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
