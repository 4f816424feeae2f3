* satbalun operating point with each leaf's supply current apart, for the supply's current budget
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
$PROBES
.endc
.end
