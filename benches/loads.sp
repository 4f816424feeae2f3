* capacitance that a buffer input puts on the core's output
.include ../ip/buffer.sp

vdd vdd 0 {vdd}
ibias vdd ibbuf 100u
vinp inp 0 dc 0.75 ac 1
vinn inn 0 dc 0.75
xbuffer vdd 0 inp inn outp outn ibbuf buffer
cloadp outp 0 100f
cloadn outn 0 100f

* c = im(y) / w at 3.5 ghz, with the inputs at the core's bias level
.control
save i(vinp)
ac lin 1 3.5e9 3.5e9
let buffer_ff = -imag(i(vinp)) / (2 * pi * 3.5e9) * 1e15
echo "buffer_input_ff = $&buffer_ff"
.endc
.end
