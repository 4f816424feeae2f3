* balun core alone from a 51 ohm source into the buffer's input load, fed the bias block's currents
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$PARAMS

vdd vdd 0 {vdd}
ibcg vdd ibcg {ibcg}
ibcs vdd ibcs {ibcs}
ibcas vdd ibcas {ibcas}
vsig src 0 dc 0 ac 1
rsrc src node 51
ccouple node in 20p
xcore vdd 0 in cp cn ibcs ibcg ibcas balun_core
cbufferp cp 0 {c_buffer}
cbuffern cn 0 {c_buffer}

.control
set filetype=ascii
save v(src) v(node) v(in) v(cp) v(cn) v(ibcg) v(ibcas) v(xcore.x) v(xcore.gcs)
ac lin 57 1e9 8e9
write core_ac.raw v(src) v(node) v(in) v(cp) v(cn) v(ibcg) v(ibcas) v(xcore.x) v(xcore.gcs)
.endc
.end
