* satbalun ac gain, bias margins and supply sensitivity
.include testbench.sp

xsensor rfin sensor_ac r={rsens}

* one-finger copies of the cg, cs and cascode devices, outside the chain and held at their
* bias, give the saturation voltages, because an extracted core renames its devices
ecgd pcgd 0 xdut.cp 0 1
ecgg pcgg 0 xdut.ibcg 0 1
ecgs pcgs 0 rfin 0 1
xpcg pcgd pcgg pcgs 0 sg13_lv_nmos w=2.5u l=0.22u ng=1
ecsd pcsd 0 xdut.xcore.x 0 1
ecsg pcsg 0 xdut.xcore.gcs 0 1
xpcs pcsd pcsg 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1
ecasd pcasd 0 xdut.cn 0 1
ecasg pcasg 0 xdut.ibcas 0 1
ecass pcass 0 xdut.xcore.x 0 1
xpcas pcasd pcasg pcass 0 sg13_lv_nmos w=2.7u l=0.19u ng=1
esinkpd psinkpd 0 outp 0 1
esinkg psinkg 0 xdut.ibbuf 0 1
esinkps psinkps 0 xdut.xbuf.sp 0 1
xpsinkp psinkpd psinkg psinkps 0 sg13_lv_nmos w=2.8u l=0.13u ng=1
esinknd psinknd 0 outn 0 1
esinkns psinkns 0 xdut.xbuf.sn 0 1
xpsinkn psinknd psinkg psinkns 0 sg13_lv_nmos w=2.8u l=0.13u ng=1

* test currents into the core outputs, off until the capacitance runs
icp 0 xdut.cp dc 0 ac 0
icn 0 xdut.cn dc 0 ac 0

.control
set filetype=ascii
save v(vdd) v(rfin) v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.ibcg) v(xdut.ibcas)
+ v(xdut.xcore.x) v(xdut.xbuf.sp) v(xdut.xbuf.sn)
+ @n.xpcg.nsg13_lv_nmos[vdss] @n.xpcs.nsg13_lv_nmos[vdss] @n.xpcas.nsg13_lv_nmos[vdss]
+ @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss] @n.xdut.xbias.xmp4.nsg13_lv_pmos[vdss]
+ @n.xpsinkp.nsg13_lv_nmos[vdss] @n.xpsinkn.nsg13_lv_nmos[vdss]
op

* bias margins
let vdd_gcg = v(vdd) - v(xdut.ibcg)
let vdd_cas = v(vdd) - v(xdut.ibcas)
let cg_margin = v(xdut.cp) - v(rfin) - @n.xpcg.nsg13_lv_nmos[vdss]
let cs_margin = v(xdut.xcore.x) - @n.xpcs.nsg13_lv_nmos[vdss]
let cas_margin = v(xdut.cn) - v(xdut.xcore.x) - @n.xpcas.nsg13_lv_nmos[vdss]
let mirror_margin = vdd_gcg - @n.xdut.xbias.xmp1.nsg13_lv_pmos[vdss]
let cas_mirror_margin = vdd_cas - @n.xdut.xbias.xmp4.nsg13_lv_pmos[vdss]
let sink_vds = min(v(outp), v(outn))
let sinkp_margin = v(outp) - v(xdut.xbuf.sp) - @n.xpsinkp.nsg13_lv_nmos[vdss]
let sinkn_margin = v(outn) - v(xdut.xbuf.sn) - @n.xpsinkn.nsg13_lv_nmos[vdss]
let sink_margin = min(sinkp_margin, sinkn_margin)
let rfin_level = v(rfin)
let cp_level = v(xdut.cp)
let cn_level = v(xdut.cn)
echo "rfin_v = $&rfin_level"
echo "cp_v = $&cp_level"
echo "cn_v = $&cn_level"
echo "vdd_gcg_v = $&vdd_gcg"
echo "vdd_cas_v = $&vdd_cas"
echo "cg_vds_margin_v = $&cg_margin"
echo "cs_vds_margin_v = $&cs_margin"
echo "cas_vds_margin_v = $&cas_margin"
echo "gcg_mirror_margin_v = $&mirror_margin"
echo "cas_mirror_margin_v = $&cas_mirror_margin"
echo "sink_vds_v = $&sink_vds"
echo "sink_sat_margin_v = $&sink_margin"

* 0.9 of the corner's supply, for the rerun at the end
let supply_low = 0.9 * v(vdd)
set supply_low = "$&supply_low"

save v(rfin) v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.ibcg)
ac lin 81 2e9 6e9
write ac.raw v(rfin) v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.ibcg)

* capacitance of each core output, im(y) / w at 3.5 ghz, with the sensor quiet
alter @v.xsensor.vsig[acmag] = 0
alter @icp[acmag] = 1
ac lin 1 3.5e9 3.5e9
let cp_ff = imag(1 / v(xdut.cp)) / (2 * pi * 3.5e9) * 1e15
echo "cp_ff = $&cp_ff"
alter @icp[acmag] = 0
alter @icn[acmag] = 1
ac lin 1 3.5e9 3.5e9
let cn_ff = imag(1 / v(xdut.cn)) / (2 * pi * 3.5e9) * 1e15
echo "cn_ff = $&cn_ff"
alter @icn[acmag] = 0
alter @v.xsensor.vsig[acmag] = 1

* operating point and gain at the lowered supply, 2 to 5 ghz only
set appendwrite
alter vdd dc = $supply_low
op
* untyped, or write names it v(supply)
let supply = v(vdd)
settype notype supply
write ac.raw supply
ac lin 61 2e9 5e9
write ac.raw v(rfin) v(outp) v(outn)
.endc
.end
