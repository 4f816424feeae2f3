* satbalun ac gain and bias margins
.include testbench.sp

xsensor rfin sensor_ac r={rsens}

.control
set filetype=ascii
save v(vdd) v(rfin) v(outp) v(outn) v(xdut.cp) v(xdut.ibcg) v(xdut.xcore.x)
+ @n.xdut.xcore.xmcg.nsg13_lv_nmos[vdss] @n.xdut.xcore.xmcs.nsg13_lv_nmos[vdss]
+ @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]
op

* bias margins, the cascode gate shares the cg gate node
let vdd_gcg = v(vdd) - v(xdut.ibcg)
let cg_margin = v(xdut.cp) - v(rfin) - @n.xdut.xcore.xmcg.nsg13_lv_nmos[vdss]
let cs_margin = v(xdut.xcore.x) - @n.xdut.xcore.xmcs.nsg13_lv_nmos[vdss]
let mirror_margin = vdd_gcg - @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]
let sink_vds = min(v(outp), v(outn))
echo "vdd_gcg_v = $&vdd_gcg"
echo "vdd_cas_v = $&vdd_gcg"
echo "cg_vds_margin_v = $&cg_margin"
echo "cs_vds_margin_v = $&cs_margin"
echo "gcg_mirror_margin_v = $&mirror_margin"
echo "sink_vds_v = $&sink_vds"

save v(rfin) v(outp) v(outn) v(xdut.cp) v(xdut.cn)
ac lin 81 2e9 6e9
write ac.raw v(rfin) v(outp) v(outn) v(xdut.cp) v(xdut.cn)
.endc
.end
