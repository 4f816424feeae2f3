* buffer alone, loss from its inputs to the converter's loads
.include ../ip/buffer.sp

vdd vdd 0 {vdd}
ibbuf vdd ibbuf 100u

* the core's outputs in antiphase through their load resistances, r_cg and r_cs
vsrcp srcp 0 dc 0.75 ac 1
vsrcn srcn 0 dc 0.75 ac 1 180
rsrcp srcp inp 312
rsrcn srcn inn 156
xbuf vdd 0 inp inn outp outn ibbuf buffer

* the converter's inputs behind the top level's route estimates
xwoutp outp 0 cparasitic c=10f
xwoutn outn 0 cparasitic c=10f
cloadp outp 0 100f
cloadn outn 0 100f

.control
set filetype=ascii
save v(inp) v(inn) v(outp) v(outn) i(vsrcp) i(vsrcn)
ac lin 31 2e9 5e9
write buffer_ac.raw v(inp) v(inn) v(outp) v(outn) i(vsrcp) i(vsrcn)
.endc
.end
