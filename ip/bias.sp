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

* reference diode and nmos mirror, long for matching
xmn0 NREF NREF VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xmn1 PGATE NREF VSS VSS sg13_lv_nmos w=8u l=1u ng=4

* pmos diode and 100 ua outputs at 0.3 ua/um, weak inversion, so that they stay saturated
* with their loads 0.2 v below vdd; at their drain levels in the chain the outputs stay
* within 5 % of the diode, and the nmos pair adds up to 10 % at fast_cold, where pgate sits
* 0.46 v above the reference diode
xmp0 PGATE PGATE VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp1 IBCG PGATE VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp2a IBCS PGATE VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp2b IBCS PGATE VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp2c IBCS PGATE VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp3 IBBUF PGATE VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp4 IBCAS PGATE VDD VDD sg13_lv_pmos w=320u l=1u ng=32

* power-down pulls
xpup PGATE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* weak: they only hold the lines against the outputs' leakage once pgate is up
xpdcg IBCG PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
xpdcs IBCS PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
xpdcas IBCAS PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
xpdbuf IBBUF PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
.ends bias
