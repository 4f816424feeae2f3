* satbalun idle power from a transient
.include testbench.sp

xsensor rfin sensor_ac r=51

* the reference is drawn from vdd, so i(vdd) holds the supply and the reference
.control
set filetype=ascii
save i(vdd)
tran 10p 20n
write power.raw i(vdd)
.endc
.end
