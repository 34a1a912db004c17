a binary raw file of one transient, for the wake bench's raw reader
vin in 0 pulse(0 1 1n 1n 1n 5n 10n)
rin in out 1k
cout out 0 1p
.control
set num_threads=1
save none
save v(in) v(out) v(absent)
tran 0.1n 20n
write raw_file.raw
.endc
.end
