* supply, reference, chip and converter loads shared by the chain testbenches
.include ../ip/satbalun.sp
.include sensor.sp
.include supply.sp

* the chip's supply reaches the devices through the drawn network's worst drop on each rail, with
* the ip's vss as the simulator's ground and the board's ground a node of its own. Each resistance
* is bridged by 1 nf, so that the drop holds at dc and in every transient slower than a ns while
* the network stays out of the rf path, as the decoupling holds it there. Unbridged, its sub-ps pole
* with the mim plates made the transients dozens of times slower
vdd vdd_pin board {vdd}
rvdd vdd_pin vdd {rvdd}
cvdd vdd_pin vdd 1n
rvss 0 board {rvss}
cvss 0 board 1n
* bench reference: 100 ua that gives out as the pin comes within about 60 mv of vdd, as a
* pmos mirror's output would, so that an opened pin stops it
bref vdd_pin iref i = 100u * tanh(v(vdd_pin, iref) / 20m)
* pd held at the board's ground; the mode testbenches alter its pulse
vpd pd board dc 0 pulse(0 0 0 1n 1n 1 2)
xdut vdd 0 rfin iref pd outp outn satbalun
cloadp outp 0 100f
cloadn outn 0 100f
