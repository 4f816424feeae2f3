* bias block alone, each output's current against its share of the reference
.include ../ip/bias.sp

vdd vdd 0 {vdd}
bref vdd iref i = 100u * tanh(v(vdd, iref) / 20m)
vref iref pin 0
vpd pd 0 0

* lines held at the chain's levels with pd low; ibcg and ibcas, the two nearest vdd, keep
* slow_cold's headroom at every corner, since that corner leaves their outputs the least
vcg ibcg 0 {vdd - 0.218}
vcas ibcas 0 {vdd - 0.204}
vcs ibcs 0 {level_ibcs}
vbuf ibbuf 0 {level_ibbuf}
xbias vdd 0 pin pd ibcs ibcg ibcas ibbuf bias

.control
save i(vref) i(vcg) i(vcs) i(vcas) i(vbuf)
op

* error of each output against its ratio, in percent
let iref = i(vref)
let err_cg = 100 * abs(i(vcg) / iref - 1)
let err_cs = 100 * abs(i(vcs) / (6 * iref) - 1)
let err_cas = 100 * abs(i(vcas) / iref - 1)
let err_buf = 100 * abs(i(vbuf) / iref - 1)
let worst = max(max(err_cg, err_cs), max(err_cas, err_buf))

let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"
echo "ibcg_err_pct = $&err_cg"
echo "ibcs_err_pct = $&err_cs"
echo "ibcas_err_pct = $&err_cas"
echo "ibbuf_err_pct = $&err_buf"
echo "ratio_err_pct = $&worst"
.endc
.end
