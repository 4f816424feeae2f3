* satbalun wake-up with the swinging sensor's continuous tone, for the record outside ci
.include testbench.sp

xsensor rfin sensor_sto f=3.5g

.control
set filetype=ascii
save v(vdd_pin) v(board) v(vdd) v(pd) v(outp) v(outn)
op
let high = v(vdd_pin) - v(board)
set high = "$&high"

* from the power-down state, pd falling at 50 ns
alter @vpd[pulse] = [ $high 0 50n 10n 10n 10u 20u ]
tran 1p 3.05u 0 5p
write pd_tone.raw v(pd,board) v(outp) v(outn)
.endc
.end
