* routes alone, capacitance of each core output's route at 3.5 ghz
.include ../ip/wiring.sp

vdd vdd 0 {vdd}

* one copy driven on cp and one on cn, every other net held at the chain's levels
vcpa cpa 0 dc 0.75 ac 1
vcna cna 0 dc 0.75
vcpb cpb 0 dc 0.75
vcnb cnb 0 dc 0.75 ac 1
vrfin rfin 0 dc 0.3
vout out 0 dc 0.5
vbias bias 0 dc 0.6
xcp vdd 0 rfin cpa cna out out 0 0 bias bias bias bias wiring
xcn vdd 0 rfin cpb cnb out out 0 0 bias bias bias bias wiring

* c = im(y) / w
.control
save i(vcpa) i(vcnb)
ac lin 1 3.5e9 3.5e9
let cp_ff = -imag(i(vcpa)) / (2 * pi * 3.5e9) * 1e15
let cn_ff = -imag(i(vcnb)) / (2 * pi * 3.5e9) * 1e15
echo "route_ff = $&cp_ff"
echo "route_ff = $&cn_ff"
echo "cp_route_ff = $&cp_ff"
echo "cn_route_ff = $&cn_ff"
.endc
.end
