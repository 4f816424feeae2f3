rc low-pass, 1 kohm and 159.155 pF, corner at 1 MHz
vin in 0 dc 0 ac 1 sin(0 1 1e6)
r1 in out 1k
c1 out 0 159.155p

.control
set filetype=ascii
ac dec 10 1e4 1e8
write rc_lowpass.raw v(out) v(in)
* settle for about 6 time constants, then keep two whole periods
tran 25n 3u
set appendwrite
write rc_lowpass.raw v(out) v(in)
.endc

.end
