* sensor models and the bias tee's coupling capacitor

* thevenin source for ac and noise
* the source resistor is noiseless and the noise testbench adds its 4 k t0 r, because
* ngspice-45 gives a resistor with an instance temp the noise of 27 c above it
.subckt sensor_ac OUT r=51
vsig src 0 dc 0 ac 1
rsrc src node {r} noisy=0
ccouple node OUT 20p
.ends sensor_ac

* swinging tunnel junction: r(t) = 51 + 13 sin(2 pi f t) carrying a bias current that makes
* the available signal -40 dbm, (13 ohm * 0.4913 ma)^2 / (8 * 51 ohm) = 0.1 uw
.subckt sensor_sto OUT f=3.5g
ibias 0 node 0.4913m
rsto node 0 r='51 + 13*sin(2*pi*f*time)'
ccouple node OUT 20p
.ends sensor_sto

* stepped power source for compression, amplitude envelope taken from node ENV (volts peak, open circuit)
.subckt sensor_step OUT ENV f=3.5g
bsig src 0 v='v(ENV)*sin(2*pi*f*time)'
rsrc src node 51
ccouple node OUT 20p
.ends sensor_step
