* satbalun wake-up and power-down: output bursts after pd falls, supply current after it rises
.include testbench.sp

* the -40 dbm sensor in bursts of ten periods every 0.2 us from 0.25 us, at the open-circuit
* peak sqrt(8 * 51 ohm * 0.1 uw) of the swinging sensor's available power
* each burst is its own source with a corner every period, because the long steps between
* bursts jump a burst whose corners are at its ends only, or that a repeat draws
.param period=285.714p
.subckt burst top bottom at=0
vshape top bottom pwl(0 0 10p 1 {period} 1 {2*period} 1 {3*period} 1 {4*period} 1 {5*period} 1
+ {6*period} 1 {7*period} 1 {8*period} 1 {9*period} 1 {10*period} 1 {10*period+10p} 0) td={at}
.ends burst
xburst1 burst shape2 burst at=0.25u
xburst2 shape2 shape3 burst at=0.45u
xburst3 shape3 shape4 burst at=0.65u
xburst4 shape4 shape5 burst at=0.85u
xburst5 shape5 shape6 burst at=1.05u
xburst6 shape6 shape7 burst at=1.25u
xburst7 shape7 shape8 burst at=1.45u
xburst8 shape8 shape9 burst at=1.65u
xburst9 shape9 shape10 burst at=1.85u
xburst10 shape10 shape11 burst at=2.05u
xburst11 shape11 shape12 burst at=2.25u
xburst12 shape12 shape13 burst at=2.45u
xburst13 shape13 shape14 burst at=2.65u
xburst14 shape14 shape15 burst at=2.85u
xburst15 shape15 0 burst at=3.05u
vlevel level 0 dc {sqrt(8 * 51 * 1e-7)}
benv env 0 v = v(level) * v(burst)
xsensor rfin env sensor_step f=3.5g

.control
set filetype=ascii
set appendwrite
save v(vdd_pin) v(board) v(vdd) v(pd) i(vdd) v(env) v(level) v(rfin) v(outp) v(outn) v(xdut.ibcg) v(xdut.ibcs) v(xdut.ibcas)
+ v(xdut.ibbuf) v(xdut.xbias.pgate) v(xdut.xcore.gcs)
* tighter truncation error, for at least ten steps a period within the bursts
option trtol=1
op
let high = v(vdd_pin) - v(board)
set high = "$&high"

* wake-up from the power-down state, pd falling at 50 ns; coarse steps between the bursts. pd's
* edges take 10 ns, because on faster ones the kit's antenna diode on pd stalled ngspice's time step
alter @vpd[pulse] = [ $high 0 50n 10n 10n 10u 20u ]
tran 1n 3.06u 0 10n
write pd_wake.raw v(pd,board) i(vdd) v(env) v(level) v(outp) v(outn) v(xdut.ibcg) v(xdut.ibcs) v(xdut.ibcas)
+ v(xdut.ibbuf) v(xdut.xbias.pgate) v(xdut.xcore.gcs)

* power-down from the running chain, pd rising at 50 ns, with the sensor quiet
alter vlevel dc 0
alter @vpd[pulse] = [ 0 $high 50n 10n 10n 10u 20u ]
tran 1n 1.05u 0 10n
write pd_wake.raw v(pd,board) i(vdd) v(env)
.endc
.end
