* balun core alone, ac gain from its input pin to the buffer inputs
.include ../ip/balun_core.sp
.include ../ip/buffer.sp
.include sensor.sp

vdd vdd 0 {vdd}
ibcg vdd ibcg 100u
ibcs vdd ibcs 600u
ibcas vdd ibcas 100u
ibbuf vdd ibbuf 100u
xsensor in sensor_ac r=51
xdut vdd 0 in cp cn ibcs ibcg ibcas balun_core
xbuf vdd 0 cp cn outp outn ibbuf buffer
cloadp outp 0 100f
cloadn outn 0 100f

.control
set filetype=ascii
save v(in) v(cp) v(cn)
ac lin 31 2e9 5e9
write core_ac.raw v(in) v(cp) v(cn)
.endc
.end
