* buffer alone at 3.5 ghz, driven in antiphase with a stepped amplitude, for its compression
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$PARAMS

* 19 steps of 10 periods, peak 10 mv to 0.89 v a side in 2 db steps
.param period=285.714p
benvelope env 0 v='pwr(10, (-40 + 2 * floor(time / (10 * period) + 1e-6)) / 20)'

vdd vdd 0 {vdd}
ibbuf vdd ibbuf {ibbuf}
binp inp 0 v='v_cp + v(env) * sin(2 * pi * 3.5g * time)'
binn inn 0 v='v_cn - v(env) * sin(2 * pi * 3.5g * time)'
xbuf vdd 0 inp inn outp outn ibbuf buffer
cloadp outp 0 100f
cloadn outn 0 100f

.control
set filetype=ascii
save v(env) v(inp) v(inn) v(outp) v(outn)
tran 1p 54.29n 0 2p
write buffer_tran.raw v(env) v(inp) v(inn) v(outp) v(outn)
.endc
.end
