.subckt bias VDD VSS IREF IBCS IBCG IBCAS IBBUF

* reference diode and nmos mirror, long for matching
xmn0 IREF IREF VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xmn1 PD IREF VSS VSS sg13_lv_nmos w=8u l=1u ng=4

* pmos diode and 100 ua outputs at 0.3 ua/um, weak inversion, so that they stay saturated
* with their loads 0.2 v below vdd; l = 1 um holds the ratio while the outputs sit at
* different drain voltages
xmp0 PD PD VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp1 IBCG PD VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp2a IBCS PD VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp2b IBCS PD VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp2c IBCS PD VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp3 IBBUF PD VDD VDD sg13_lv_pmos w=320u l=1u ng=32
xmp4 IBCAS PD VDD VDD sg13_lv_pmos w=320u l=1u ng=32
.ends bias
