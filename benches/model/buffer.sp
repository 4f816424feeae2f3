* buffer alone into the converter's 100 ff, driven in antiphase at the core's output levels
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$PARAMS

vdd vdd 0 {vdd}
ibbuf vdd ibbuf {ibbuf}
vinp inp 0 dc {v_cp} ac 1
vinn inn 0 dc {v_cn} ac 1 180
xbuf vdd 0 inp inn outp outn ibbuf buffer
cloadp outp 0 100f
cloadn outn 0 100f

.control
set filetype=ascii
save v(inp) v(outp) v(xbuf.gp) v(xbuf.sp) i(vinp)
ac lin 57 1e9 8e9
write buffer_ac.raw v(inp) v(outp) v(xbuf.gp) v(xbuf.sp) i(vinp)
.endc
.end
