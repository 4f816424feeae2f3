.subckt bias VDD VSS IREF IBCS IBCG IBBUF

* reference diode and nmos mirror, long for matching
xmn0 IREF IREF VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xmn1 PD IREF VSS VSS sg13_lv_nmos w=8u l=1u ng=4

* pmos diode and 1:1 outputs at 0.6 ua/um (gm/id 18.6 when slow and cold), so that
* they stay saturated with ibcg 0.14 v below vdd
xmp0 PD PD VDD VDD sg13_lv_pmos w=160u l=0.5u ng=32
xmp1 IBCG PD VDD VDD sg13_lv_pmos w=160u l=0.5u ng=32
xmp2 IBCS PD VDD VDD sg13_lv_pmos w=160u l=0.5u ng=32
xmp3 IBBUF PD VDD VDD sg13_lv_pmos w=160u l=0.5u ng=32
.ends bias
