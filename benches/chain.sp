* satbalun whole chain with the swinging sensor at 3.5 ghz
.include ../ip/satbalun.sp
.include sensor.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
xsensor rfin sensor_sto f=3.5g
xdut vdd 0 rfin iref outp outn satbalun
cloadp outp 0 100f
cloadn outn 0 100f

* 26 periods, the last 20 measured
.control
set filetype=ascii
save v(rfin) v(outp) v(outn)
tran 1p 7.5n 0 2p
write chain.raw v(rfin) v(outp) v(outn)
.endc
.end
