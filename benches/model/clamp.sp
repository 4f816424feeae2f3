* input clamp alone, its admittance at the input's bias level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$PARAMS

vdd vdd 0 {vdd}
vpad pad 0 dc {v_in} ac 1
xclamp vdd 0 pad clamp

.control
set filetype=ascii
save i(vpad)
ac lin 57 1e9 8e9
write clamp_ac.raw i(vpad)
.endc
.end
