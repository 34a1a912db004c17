fleet-biquad response at every trim code
.include ../circuit/filter.spice
.include fixture.spice
vsource_p source_p 0 dc 1.1 ac 0.5
vsource_n source_n 0 dc 1.1 ac 0.5 180
ven en_source 0 {vdd}
ren en_source en 200
vclock clock 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
print v(xdut.n1p) v(xdut.n2p) v(xdut.n3p) v(outp) v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.xfirst.xgm03_1.sp)
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  ac dec 40 1e6 2e9
  let output = v(outp) - v(outn)
  let input = v(inp) - v(inn)
  wrdata ac_code_$code output input
end
.endc
.end
