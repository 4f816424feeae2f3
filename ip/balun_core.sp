.subckt balun_core VDD VSS IN CP CN IBCS IBCG

* common-gate stage
* 13 ua/um, gm/id 11.4 at vsb 0.3: gm + gmb near 18 ms for the match, and a gate low
* enough for the replica's pmos feed at 1.08 v
xmcg CP IBCG IN VSS sg13_lv_nmos w=110u l=0.13u ng=44
* source dc path, 207 ohm: in at 0.3 v and rs / r_b = 0.25 of noise
xrb IN VSS VSS rppd w=4u l=2.92u

* cg load, two units in series so that it is exactly twice the cs load
xrcg1 VDD CPM VSS rppd w=4u l=1.96u
xrcg2 CPM CP VSS rppd w=4u l=1.96u

* common-source stage
* 4.3 pf against about 250 ff of gate, under 0.3 db of divider; high-pass near 2 mhz with rbcs
xccs IN GCS cap_cmim w=54u l=54u
xrbcs GCS VBCS VSS rhigh w=0.5u l=10u
* 23 ua/um, gm/id 10: gm near 35 ms balances the cg path against the 2:1 loads
xmcs X GCS VSS VSS sg13_lv_nmos w=160u l=0.13u ng=40
* cascode on the cg gate node, 26 ua/um so that x sits 0.2 v up, just above vdsat of xmcs
xmcas CN IBCG X VSS sg13_lv_nmos w=140u l=0.13u ng=40
xrcs VDD CN VSS rppd w=4u l=1.96u

* cg replica, 1/14.7 of xmcg and 14.7 times xrb, fed 100 ua: sets in near the replica's source
xmcgr IBCG IBCG SR VSS sg13_lv_nmos w=7.5u l=0.13u ng=3
xrbr SR VSS VSS rppd w=1u l=11.48u

* cs replica, cascoded like xmcs so that its drain sits at the level of x
* 1/35 of xmcs with 100 ua; the ratio also trims the balance of the two paths
xmcasr IBCS IBCG XR VSS sg13_lv_nmos w=4u l=0.13u ng=1
xmcsr XR IBCS VSS VSS sg13_lv_nmos w=4.6u l=0.13u ng=1
xrfil IBCS VBCS VSS rhigh w=0.5u l=2u

* decoupling of the gate rails
xcgcg IBCG VSS cap_cmim w=40u l=40u
xcbcs VBCS VSS cap_cmim w=20u l=20u
.ends balun_core
