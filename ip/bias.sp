.subckt bias VDD VSS IREF PD IBCS IBCG IBCAS IBBUF

* power-down control, threshold near half the supply
xinvp PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xinvn PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* pd reaches only gates, so a long route to it needs a diode (anode on the substrate); twice the
* kit's least side, since the least one stalled ngspice's time step on pd's edges at slow_hot
xdpd VSS PD dantenna w=1.56u l=1.56u

* reference switch
* a transmission gate, because the diode sits 0.5 to 0.6 v up and neither device alone
* turns on well at 1.08 v; the pin is opened rather than shunted, so the reference stops
xswn IREF PDB NREF VSS sg13_lv_nmos w=10u l=0.13u ng=2
xswp IREF PD NREF VDD sg13_lv_pmos w=20u l=0.13u ng=4
* weak, so that the inverter and not this device sets the threshold
xshunt NREF PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1

* reference diode and nmos mirror, long for matching: their mismatch moves every line at
* once, and at 16 um / 2 um it spreads the noise figure at tt by 0.014 db rms (40 seeds of
* this pair's mismatch alone)
xmn0 NREF NREF VSS VSS sg13_lv_nmos w=16u l=2u ng=8
xmn1 PGATE NREF VSS VSS sg13_lv_nmos w=16u l=2u ng=8

* pmos diode and 100 ua outputs at 0.42 ua/um, which keeps them saturated with their loads
* 0.2 v below vdd; ibcs is three outputs of twice the width, 600 ua for the cs replica. a
* lower density lifts every line a little and lowers the noise figure, but leaks more in
* power-down (corner record, noise figure at tt under mismatch)
xmp0 PGATE PGATE VDD VDD sg13_lv_pmos w=240u l=1u ng=24
xmp1 IBCG PGATE VDD VDD sg13_lv_pmos w=240u l=1u ng=24
xmp2a IBCS PGATE VDD VDD sg13_lv_pmos w=480u l=1u ng=48
xmp2b IBCS PGATE VDD VDD sg13_lv_pmos w=480u l=1u ng=48
xmp2c IBCS PGATE VDD VDD sg13_lv_pmos w=480u l=1u ng=48
xmp3 IBBUF PGATE VDD VDD sg13_lv_pmos w=240u l=1u ng=24
xmp4 IBCAS PGATE VDD VDD sg13_lv_pmos w=240u l=1u ng=24

* power-down pulls
xpup PGATE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* weak: they only hold the lines against the outputs' leakage once pgate is up
xpdcg IBCG PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
xpdcs IBCS PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
xpdcas IBCAS PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
xpdbuf IBBUF PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
.ends bias
