* supply
vdd vdd 0 {vdd}

* reference current
* a PMOS mirror on the PHY's own 1.8 V supply sources the 20 uA, so the pin sees a real compliance
vphy phy 0 1.8
iphy mirror 0 20u
xphy_diode mirror mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphy_out iref_source mirror phy phy sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
viref_meter iref_source iref 0

* trim pins
* register outputs with 100 ps edges behind 200 ohm
.param code={trim_design_code}
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*floor(code/4)}
rtrim0 trim0_source trim0 200
rtrim1 trim1_source trim1 200
rtrim2 trim2_source trim2 200

* input source
* 100 ohm differential at the input common mode of the previous stage
rsource_p source_p inp 50
rsource_n source_n inn 50

xdut inp inn outp outn en trim0 trim1 trim2 iref vdd 0 filter

* ADC sampling load
* NMOS sampling switch and 0.5 pF on each output
xsample_p outp clock sample_p 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsample_n outn clock sample_n 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhold_p sample_p 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold_n sample_n 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
