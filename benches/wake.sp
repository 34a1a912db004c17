fleet-biquad burst with a 20 MHz tone applied: wake, operation, power-down and wake again, at the design code and codes 0 and 7
.include ../circuit/filter.spice
.include fixture.spice
vsource_p source_p 0 dc 1.1 sin(1.1 0.075 20e6)
vsource_n source_n 0 dc 1.1 sin(1.1 -0.075 20e6)
* enable rises at 50 ns, falls at 450 ns and rises again at 900 ns, with 100 ps edges
* The 450 ns low covers the designed entry (reference ramp and node 1 discharge, about 380 ns at ss_1v71_m40) and 50 ns more.
ven en_source 0 pwl(0 0 50n 0 50.1n {vdd} 450n {vdd} 450.1n 0 900n 0 900.1n {vdd})
ren en_source en 200
vclock clock 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)

.control
set num_threads=1
option numdgt=12

* Every switch node of the trim arrays and every unit's source nodes are saved under their schematic names and
* under the extracted core's flat ones; only the names that the simulated netlist has end up in the raw file.
set nodes = ( v(outp) v(outn) v(inp) v(inn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.n3p) v(xdut.n3n) )
set nodes = ( $nodes v(xdut.vbp) v(xdut.xbias.boost) i(viref_meter) )
foreach trim xdut.xbiquad.xtrim1 xdut.xbiquad.xtrim2 xdut.xfirst.xtrim3
  foreach node a0 b0 a1 b1 a2 b2
    set nodes = ( $nodes v({$trim}.{$node}) v({$trim}_{$node}) )
  end
end
foreach unit xdut.xbiquad.xgm01_1 xdut.xbiquad.xgm01_2 xdut.xbiquad.xgm01_3 xdut.xbiquad.xgm01_4 xdut.xbiquad.xgm11_1 xdut.xbiquad.xgm21_1 xdut.xbiquad.xgm21_2 xdut.xbiquad.xgm21_3 xdut.xbiquad.xgm12_1 xdut.xbiquad.xgm12_2 xdut.xbiquad.xgm22_1 xdut.xfirst.xgm03_1 xdut.xfirst.xgm33_1
  foreach node sp sn
    set nodes = ( $nodes v({$unit}.{$node}) v({$unit}_{$node}) )
  end
end

save none
save $nodes
tran 50p 1.45u 0 50p
write wake_design.raw

foreach code 0 7
  alterparam code = $code
  reset
  save none
  save $nodes
  tran 50p 1.45u 0 50p
  write wake_code_{$code}.raw
end
.endc
.end
