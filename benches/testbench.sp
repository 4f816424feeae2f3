* supply, reference, chip and converter loads shared by the chain testbenches
.include ../ip/satbalun.sp
.include sensor.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
xdut vdd 0 rfin iref outp outn satbalun
cloadp outp 0 100f
cloadn outn 0 100f
