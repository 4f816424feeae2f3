.subckt clamp VDD VSS PAD

* off devices whose drain diodes clamp the pad, about 17 ff together at the cg level
xmn PAD VSS VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
xmp PAD VDD VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
.ends clamp
