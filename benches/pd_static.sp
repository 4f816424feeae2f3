* satbalun power-down: standby current, pd threshold and the pin levels while off
.include testbench.sp

xsensor rfin sensor_ac r=51

.control
set filetype=ascii
set appendwrite
save v(vdd_pin) v(board) v(vdd) i(vdd) v(pd) v(rfin) v(outp) v(outn) v(iref)
op
let high = v(vdd_pin) - v(board)
set high = "$&high"

* supply current against the pd level
dc vpd 0 $high 5m
write pd_static.raw i(vdd) v(pd,board)

* standby from a transient, since a failed operating point would turn into one unseen; gear,
* because the default method stopped on a timestep too small at ss, 1.32 v, 0 c
alter @vpd[pulse] = [ $high $high 0 1n 1n 10u 20u ]
option method=gear
tran 10n 2u
write pd_static.raw i(vdd) v(pd,board) v(rfin) v(outp) v(outn) v(iref)
.endc
.end
