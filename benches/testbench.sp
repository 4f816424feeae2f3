* supply, reference, chip and converter loads shared by the chain testbenches
.include ../ip/satbalun.sp
.include sensor.sp
.include supply.sp

* the chip's supply reaches the devices through the drawn network's worst drop on each rail. The
* ip's vss stays the simulator's ground and the drop sits between it and the board's ground node,
* since a vss node off ground, shared by every device, made the transients many times slower
vdd vdd_pin board {vdd}
rvdd vdd_pin vdd {rvdd}
rvss 0 board {rvss}
* bench reference: 100 ua that gives out as the pin comes within about 60 mv of vdd, as a
* pmos mirror's output would, so that an opened pin stops it
bref vdd_pin iref i = 100u * tanh(v(vdd_pin, iref) / 20m)
* pd held at the board's ground; the mode testbenches alter its pulse
vpd pd board dc 0 pulse(0 0 0 1n 1n 1 2)
xdut vdd 0 rfin iref pd outp outn satbalun
cloadp outp 0 100f
cloadn outn 0 100f
