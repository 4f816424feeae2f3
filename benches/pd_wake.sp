* satbalun wake-up and power-down: output bursts after pd falls, supply current after it rises
.include testbench.sp

* the -40 dbm sensor in bursts of ten periods every 0.2 us from 0.25 us, at the open-circuit
* peak sqrt(8 * 51 ohm * 0.1 uw) of the swinging sensor's available power
* each burst is its own source with a corner every tenth of a period, so that the long steps
* between bursts neither jump a burst nor take fewer than ten steps a period within it; a
* tighter truncation error would do the latter, but stalls the time step at the antenna diode
* on pd when hot
.param period=285.714p
.subckt burst top bottom at=0
vshape top bottom pwl(0 0 10p 1 {1*period/10} 1 {2*period/10} 1 {3*period/10} 1 {4*period/10} 1 {5*period/10} 1 {6*period/10} 1 {7*period/10} 1 {8*period/10} 1 {9*period/10} 1
+ {10*period/10} 1 {11*period/10} 1 {12*period/10} 1 {13*period/10} 1 {14*period/10} 1 {15*period/10} 1 {16*period/10} 1 {17*period/10} 1 {18*period/10} 1 {19*period/10} 1
+ {20*period/10} 1 {21*period/10} 1 {22*period/10} 1 {23*period/10} 1 {24*period/10} 1 {25*period/10} 1 {26*period/10} 1 {27*period/10} 1 {28*period/10} 1 {29*period/10} 1
+ {30*period/10} 1 {31*period/10} 1 {32*period/10} 1 {33*period/10} 1 {34*period/10} 1 {35*period/10} 1 {36*period/10} 1 {37*period/10} 1 {38*period/10} 1 {39*period/10} 1
+ {40*period/10} 1 {41*period/10} 1 {42*period/10} 1 {43*period/10} 1 {44*period/10} 1 {45*period/10} 1 {46*period/10} 1 {47*period/10} 1 {48*period/10} 1 {49*period/10} 1
+ {50*period/10} 1 {51*period/10} 1 {52*period/10} 1 {53*period/10} 1 {54*period/10} 1 {55*period/10} 1 {56*period/10} 1 {57*period/10} 1 {58*period/10} 1 {59*period/10} 1
+ {60*period/10} 1 {61*period/10} 1 {62*period/10} 1 {63*period/10} 1 {64*period/10} 1 {65*period/10} 1 {66*period/10} 1 {67*period/10} 1 {68*period/10} 1 {69*period/10} 1
+ {70*period/10} 1 {71*period/10} 1 {72*period/10} 1 {73*period/10} 1 {74*period/10} 1 {75*period/10} 1 {76*period/10} 1 {77*period/10} 1 {78*period/10} 1 {79*period/10} 1
+ {80*period/10} 1 {81*period/10} 1 {82*period/10} 1 {83*period/10} 1 {84*period/10} 1 {85*period/10} 1 {86*period/10} 1 {87*period/10} 1 {88*period/10} 1 {89*period/10} 1
+ {90*period/10} 1 {91*period/10} 1 {92*period/10} 1 {93*period/10} 1 {94*period/10} 1 {95*period/10} 1 {96*period/10} 1 {97*period/10} 1 {98*period/10} 1 {99*period/10} 1
+ {100*period/10} 1 {10*period+10p} 0) td={at}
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
