* supply, reference, chip and converter loads shared by the chain testbenches
.include ../ip/satbalun.sp
.include sensor.sp

vdd vdd 0 {vdd}
* bench reference: 100 ua that gives out as the pin comes within about 60 mv of vdd, as a
* pmos mirror's output would, so that an opened pin stops it
bref vdd iref i = 100u * tanh(v(vdd, iref) / 20m)
* pd held at vss; the mode testbenches alter its pulse
vpd pd 0 dc 0 pulse(0 0 0 1n 1n 1 2)
xdut vdd 0 rfin iref pd outp outn satbalun
cloadp outp 0 100f
cloadn outn 0 100f
