rc ladder with a known response for the reader tests
* two equal RC sections, 1 kohm and 1 pF, written as wrdata tables by the tests
r1 in a 1k
c1 a 0 1p
r2 a out 1k
c2 out 0 1p
vin in 0 dc 0 ac 1 pulse(0 1 1n 10p 10p 5n 20n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 20 1e6 1e10
wrdata ac.txt v(out)
tran 10p 20n
wrdata tran.txt v(out) v(in)
.endc
.end
