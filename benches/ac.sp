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

* one finger of the pmos mirror outputs that feed the cg and cascode-gate replicas, since an
* extracted bias block renames its devices too
epgate ppgate 0 xdut.xbias.pgate 0 1
empcgd pmpcgd 0 xdut.ibcg 0 1
xpmpcg pmpcgd ppgate vdd vdd sg13_lv_pmos w=10u l=1u ng=1
empcasd pmpcasd 0 xdut.ibcas 0 1
xpmpcas pmpcasd ppgate vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* copies of the power-down pull-down on each bias line, off at the line's level, each driven
* by its own test source when its capacitance runs
epdcgl pdcgl 0 xdut.ibcg 0 1
vpdcg pdcgd pdcgl dc 0 ac 0
xpdcg pdcgd 0 0 0 sg13_lv_nmos w=0.5u l=1u ng=1
epdcsl pdcsl 0 xdut.ibcs 0 1
vpdcs pdcsd pdcsl dc 0 ac 0
xpdcs pdcsd 0 0 0 sg13_lv_nmos w=0.5u l=1u ng=1
epdcasl pdcasl 0 xdut.ibcas 0 1
vpdcas pdcasd pdcasl dc 0 ac 0
xpdcas pdcasd 0 0 0 sg13_lv_nmos w=0.5u l=1u ng=1
epdbufl pdbufl 0 xdut.ibbuf 0 1
vpdbuf pdbufd pdbufl dc 0 ac 0
xpdbuf pdbufd 0 0 0 sg13_lv_nmos w=0.5u l=1u ng=1

* test currents into the core outputs, off until the capacitance runs
icp 0 xdut.cp dc 0 ac 0
icn 0 xdut.cn dc 0 ac 0

.control
set filetype=ascii
save v(vdd_pin) v(vdd) v(board) v(rfin) v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.ibcg) v(xdut.ibcas)
+ v(xdut.xcore.x) v(xdut.xbuf.sp) v(xdut.xbuf.sn) v(xdut.xbias.pgate) v(xdut.ibcs) v(xdut.ibbuf)
+ @n.xpcg.nsg13_lv_nmos[vdss] @n.xpcs.nsg13_lv_nmos[vdss] @n.xpcas.nsg13_lv_nmos[vdss]
+ @n.xpmpcg.nsg13_lv_pmos[vdss] @n.xpmpcas.nsg13_lv_pmos[vdss]
+ @n.xpsinkp.nsg13_lv_nmos[vdss] @n.xpsinkn.nsg13_lv_nmos[vdss]
op

* bias margins
let vdd_gcg = v(vdd) - v(xdut.ibcg)
let vdd_cas = v(vdd) - v(xdut.ibcas)
let cg_margin = v(xdut.cp) - v(rfin) - @n.xpcg.nsg13_lv_nmos[vdss]
let cs_margin = v(xdut.xcore.x) - @n.xpcs.nsg13_lv_nmos[vdss]
let cas_margin = v(xdut.cn) - v(xdut.xcore.x) - @n.xpcas.nsg13_lv_nmos[vdss]
let vdd_pgate = v(vdd) - v(xdut.xbias.pgate)
let mirror_margin = vdd_gcg - @n.xpmpcg.nsg13_lv_pmos[vdss]
let cas_mirror_margin = vdd_cas - @n.xpmpcas.nsg13_lv_pmos[vdss]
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
let ibcs_level = v(xdut.ibcs)
let ibbuf_level = v(xdut.ibbuf)
echo "ibcs_v = $&ibcs_level"
echo "ibbuf_v = $&ibbuf_level"
echo "vdd_gcg_v = $&vdd_gcg"
echo "vdd_cas_v = $&vdd_cas"
echo "vdd_pgate_v = $&vdd_pgate"
echo "cg_vds_margin_v = $&cg_margin"
echo "cs_vds_margin_v = $&cs_margin"
echo "cas_vds_margin_v = $&cas_margin"
echo "gcg_mirror_margin_v = $&mirror_margin"
echo "cas_mirror_margin_v = $&cas_mirror_margin"
echo "sink_vds_v = $&sink_vds"
echo "sink_sat_margin_v = $&sink_margin"

* drop of the drawn supply network on each rail
let drop_vdd = 1000 * (v(vdd_pin) - v(vdd))
let drop_vss = -1000 * v(board)
echo "supply_drop_vdd_mv = $&drop_vdd"
echo "supply_drop_vss_mv = $&drop_vss"

* the two margins nearest their limits again with the network shorted, to show what its drop costs
let rvdd_drawn = @rvdd[resistance]
let rvss_drawn = @rvss[resistance]
set rvdd_drawn = "$&rvdd_drawn"
set rvss_drawn = "$&rvss_drawn"
alter rvdd = 1e-6
alter rvss = 1e-6
op
let vdd_cas_short = v(vdd) - v(xdut.ibcas)
let cg_margin_short = v(xdut.cp) - v(rfin) - @n.xpcg.nsg13_lv_nmos[vdss]
echo "vdd_cas_short_supply_v = $&vdd_cas_short"
echo "cg_vds_margin_short_supply_v = $&cg_margin_short"
alter rvdd = $rvdd_drawn
alter rvss = $rvss_drawn
op

* 0.9 of the corner's supply, for the rerun at the end
let supply_low = 0.9 * (v(vdd_pin) - v(board))
set supply_low = "$&supply_low"

save v(rfin) v(outp) v(outn) v(xdut.cp) v(xdut.cn) v(xdut.ibcg)
+ i(vpdcg) i(vpdcs) i(vpdcas) i(vpdbuf)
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

* capacitance of each line's pull-down, the switches' part of the line's load; the copies are
* driven together, because each test source sees only its own copy while the chain is quiet
alter @vpdcg[acmag] = 1
alter @vpdcs[acmag] = 1
alter @vpdcas[acmag] = 1
alter @vpdbuf[acmag] = 1
ac lin 1 3.5e9 3.5e9
let pull_cg_ff = -imag(i(vpdcg)) / (2 * pi * 3.5e9) * 1e15
let pull_cs_ff = -imag(i(vpdcs)) / (2 * pi * 3.5e9) * 1e15
let pull_cas_ff = -imag(i(vpdcas)) / (2 * pi * 3.5e9) * 1e15
let pull_buf_ff = -imag(i(vpdbuf)) / (2 * pi * 3.5e9) * 1e15
echo "pulldown_ibcg_ff = $&pull_cg_ff"
echo "pulldown_ibcs_ff = $&pull_cs_ff"
echo "pulldown_ibcas_ff = $&pull_cas_ff"
echo "pulldown_ibbuf_ff = $&pull_buf_ff"
alter @vpdcg[acmag] = 0
alter @vpdcs[acmag] = 0
alter @vpdcas[acmag] = 0
alter @vpdbuf[acmag] = 0
alter @v.xsensor.vsig[acmag] = 1

* operating point and gain at the lowered supply, 2 to 5 ghz only
set appendwrite
alter vdd dc = $supply_low
op
* untyped, or write names it v(supply)
let supply = v(vdd_pin) - v(board)
settype notype supply
write ac.raw supply
ac lin 61 2e9 5e9
write ac.raw v(rfin) v(outp) v(outn)
.endc
.end
