fleet-biquad wake-up from power-down with a 20 MHz tone applied, at the design code and at codes 0 and 7
.include ../circuit/filter.spice
.include fixture.spice
vsource_p source_p 0 dc 1.1 sin(1.1 0.075 20e6)
vsource_n source_n 0 dc 1.1 sin(1.1 -0.075 20e6)
* enable rises at 50 ns with a 100 ps edge
ven en_source 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_source en 200
vclock clock 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(outp) v(outn) v(inp) v(inn) v(xdut.vbp) v(xdut.xbias.boost) i(viref_meter)
tran 50p 1.05u 0 50p
wrdata wake.txt v(outp) v(outn) v(inp) v(inn)
wrdata bias.txt v(xdut.vbp) v(xdut.xbias.boost) i(viref_meter)

* the integrating nodes and the trim switch nodes at the ends of the code range
* A trim node is saved under its schematic name and under the extracted core's flat one; only the name
* that the simulated netlist has is kept, and the raw file holds whichever that is.
foreach code 0 7
  alterparam code = $code
  reset
  save none
  save v(outp) v(outn) v(xdut.xbiquad.n1p) v(xdut.xbiquad.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.n3p) v(xdut.n3n)
  foreach trim xdut.xbiquad.xtrim1 xdut.xbiquad.xtrim2 xdut.xfirst.xtrim3
    foreach node a0 b0 a1 b1 a2 b2
      save v({$trim}.{$node}) v({$trim}_{$node})
    end
  end
  tran 50p 1.05u 0 50p
  wrdata nodes_code_$code v(outp) v(outn) v(xdut.xbiquad.n1p) v(xdut.xbiquad.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.n3p) v(xdut.n3n)
  write trim_code_{$code}.raw
end
.endc
.end
