kit poly resistor alone at three temperatures, for the thermal noise tests
* the tests put the kit's path in place of KIT
.lib KIT/sky130A/libs.tech/combined/sky130.lib.spice tt
iprobe 0 probe dc 1u ac 1
xprobe probe 0 0 sky130_fd_pr__res_high_po_1p41 l=3.26 $ the unit's degeneration resistor
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach celsius -40 27 85
  option temp=$celsius
  op
  let probe_ohm = v(probe)/1u
  set probe_ohm_s = $&probe_ohm
  noise v(probe) iprobe dec 1 1e5 1e6
  setplot previous
  let ohm = 0*frequency + $probe_ohm_s
  wrdata probe{$celsius}.txt onoise_spectrum ohm
end
.endc
.end
