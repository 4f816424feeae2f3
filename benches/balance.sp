* satbalun output balance, run once for each mismatch sample
.include ../ip/satbalun.sp
.include sensor.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
xsensor rfin sensor_ac r=51
xdut vdd 0 rfin iref outp outn satbalun
cloadp outp 0 100f
cloadn outn 0 100f

.control
set filetype=ascii
save v(outp) v(outn)
ac lin 31 2e9 5e9
write balance.raw v(outp) v(outn)
.endc
.end
