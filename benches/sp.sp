* satbalun s-parameters, stability and port bias check
.include testbench.sp

* ported copy, each port behind a testbench dc block so that z0 does not load the bias
vport1 port1 0 dc 0 ac 1 portnum 1 z0 51
cblock1 port1 rfin 1u
vport2 port2 0 dc 0 ac 0 portnum 2 z0 51
cblock2 port2 outp 1u
vport3 port3 0 dc 0 ac 0 portnum 3 z0 51
cblock3 port3 outn 1u

* the same circuit as the ac testbench sees it, for the operating point only
vddref vddref_pin boardref {vdd}
rvddref vddref_pin vddref {rvdd}
cvddref vddref_pin vddref 1n
rvssref 0 boardref {rvss}
cvssref 0 boardref 1n
brefref vddref_pin irefref i = 100u * tanh(v(vddref_pin, irefref) / 20m)
xref vddref 0 rfinref irefref boardref outpref outnref satbalun
cloadpref outpref 0 100f
cloadnref outnref 0 100f
xsensorref rfinref sensor_ac r=51

.control
set filetype=ascii
* no save list, because one drops the s vectors of the sp analysis
op
let supply = -i(vdd)
let shift_rfin = abs(v(rfin) - v(rfinref))
let shift_outp = abs(v(outp) - v(outpref))
let shift_outn = abs(v(outn) - v(outnref))
let shift_mv = 1000 * max(shift_rfin, max(shift_outp, shift_outn))
let shift_ua = 1e6 * abs(i(vdd) - i(vddref))
echo "rfin_v = $&v(rfin)"
echo "outp_v = $&v(outp)"
echo "outn_v = $&v(outn)"
echo "supply_a = $&supply"
echo "op_shift_mv = $&shift_mv"
echo "op_shift_ua = $&shift_ua"

sp dec 40 10e6 31.7e9
write sp.raw s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
