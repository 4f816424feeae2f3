* clamp alone, capacitance on its pad at 3.5 ghz
.include ../ip/clamp.sp

vdd vdd 0 {vdd}
vpad pad 0 dc 0.3 ac 1
xclamp vdd 0 pad clamp

* c = im(y) / w, with the pad at the cg level
.control
save i(vpad)
ac lin 1 3.5e9 3.5e9
let clamp_ff = -imag(i(vpad)) / (2 * pi * 3.5e9) * 1e15
echo "clamp_pad_ff = $&clamp_ff"
.endc
.end
