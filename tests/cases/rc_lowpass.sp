rc low-pass with a 1 kHz corner, for the raw reader
v1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 159.1549n
.control
set num_threads=1
ac dec 10 10 100k
write rc_ac.raw v(out)
tran 1u 1m
set filetype=ascii
write rc_tran.raw v(out)
.endc
.end
