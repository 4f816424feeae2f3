* balun core alone at 3.5 ghz over a stepped available power, for its compression
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$PARAMS

* 19 steps of 10 periods, -36 to 0 dbm available from 51 ohm in 2 db steps
.param period=285.714p
benvelope env 0 v='sqrt(8 * 51 * 1e-3 * pwr(10, (-36 + 2 * floor(time / (10 * period) + 1e-6)) / 10))'

vdd vdd 0 {vdd}
ibcg vdd ibcg {ibcg}
ibcs vdd ibcs {ibcs}
ibcas vdd ibcas {ibcas}
bsig src 0 v='v(env) * sin(2 * pi * 3.5g * time)'
rsrc src node 51
ccouple node in 20p
xcore vdd 0 in cp cn ibcs ibcg ibcas balun_core
cbufferp cp 0 {c_buffer}
cbuffern cn 0 {c_buffer}

.control
set filetype=ascii
save v(env) v(in) v(cp) v(cn)
tran 1p 54.29n 0 2p
write core_tran.raw v(env) v(in) v(cp) v(cn)
.endc
.end
