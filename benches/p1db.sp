* satbalun input compression at 3.5 ghz over a stepped available power
.include testbench.sp

* 19 steps of 10 periods, from -36 to 0 dbm available in 2 db steps, each held at
* the open-circuit peak sqrt(8 r p) of a 51 ohm source
.param period=285.714p
.param pstart=-36
.param pstep=2
benvelope env 0 v='sqrt(8 * 51 * 1e-3 * pwr(10, (pstart + pstep * floor(time / (10 * period) + 1e-6)) / 10))'

xsensor rfin env sensor_step f=3.5g

.control
set filetype=ascii
save v(env) v(outp) v(outn)
tran 1p 54.29n 0 2p
write p1db.raw v(env) v(outp) v(outn)
.endc
.end
