* bias block alone, its outputs held at the core's levels, for the admittance of the gate lines
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$PARAMS

vdd vdd 0 {vdd}
bref vdd iref i = 100u * tanh(v(vdd, iref) / 20m)
xbias vdd 0 iref 0 ibcs ibcg ibcas ibbuf bias
vcs ibcs 0 dc {v_ibcs}
vcg ibcg 0 dc {v_ibcg} ac 1
vcas ibcas 0 dc {v_ibcas} ac 0
vbuf ibbuf 0 dc {v_ibbuf}

* one line driven at a time
.control
set filetype=ascii
set appendwrite
save i(vcg) i(vcas)
ac lin 57 1e9 8e9
write bias_ac.raw i(vcg)
alter vcg acmag=0
alter vcas acmag=1
ac lin 57 1e9 8e9
write bias_ac.raw i(vcas)
.endc
.end
