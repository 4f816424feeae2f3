* satbalun idle power from a transient
.include ../ip/satbalun.sp
.include sensor.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
xsensor rfin sensor_ac r=51
xdut vdd 0 rfin iref outp outn satbalun
cloadp outp 0 100f
cloadn outn 0 100f

* the reference is drawn from vdd, so i(vdd) holds the supply and the reference
.control
set filetype=ascii
save i(vdd)
tran 10p 20n
write power.raw i(vdd)
.endc
.end
