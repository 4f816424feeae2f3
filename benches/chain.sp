* satbalun whole chain with the swinging sensor at 3.5 ghz
.include testbench.sp

xsensor rfin sensor_sto f=3.5g

* 26 periods, the last 20 measured
.control
set filetype=ascii
save v(rfin) v(outp) v(outn)
tran 1p 7.5n 0 2p
write chain.raw v(rfin) v(outp) v(outn)
.endc
.end
