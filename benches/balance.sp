* satbalun output balance, run once for each mismatch sample
.include testbench.sp

xsensor rfin sensor_ac r=51

.control
set filetype=ascii
save v(outp) v(outn)
ac lin 31 2e9 5e9
write balance.raw v(outp) v(outn)
.endc
.end
