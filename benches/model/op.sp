* satbalun operating point, for the model's device parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $TOP
.include $SENSOR
.include $SUPPLY

vdd vdd_pin board {vdd}
rvdd vdd_pin vdd {rvdd}
cvdd vdd_pin vdd 1n
rvss 0 board {rvss}
cvss 0 board 1n
bref vdd_pin iref i = 100u * tanh(v(vdd_pin, iref) / 20m)
xsensor rfin sensor_ac r=51
xdut vdd 0 rfin iref board outp outn satbalun
cloadp outp 0 100f
cloadn outn 0 100f

.control
op
print v(vdd) v(rfin) v(xdut.cp) v(xdut.cn) v(xdut.xbuf.sp) v(xdut.ibcg) v(xdut.ibcs) v(xdut.ibcas) v(xdut.ibbuf)
$PROBES
.endc
.end
