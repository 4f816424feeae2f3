.subckt balun_core VDD VSS IN CP CN IBCS IBCG IBCAS

* common-gate stage
* l = 0.22 um: 50 mv less threshold than 0.13 um at the same 14 ua/um, which keeps the
* cg gate 0.2 v under vdd at slow_cold; gm/id 10.5, gm + gmb near 20 ms for the match
xmcg CP IBCG IN VSS sg13_lv_nmos w=112.5u l=0.22u ng=45
* source dc path, 175 ohm, so that in sits near 0.27 v
xrb IN VSS VSS rppd w=4u l=2.43u

* loads from one 156 ohm unit, r_cg two in series; r_cs one unit 5 % wider, 149 ohm, for the
* cs device's 6 % more current, so that its ratio to r_cg holds over the resistor corners
xrcg1 VDD CPM VSS rppd w=4u l=2.14u
xrcg2 CPM CP VSS rppd w=4u l=2.14u
xrcs VDD CN VSS rppd w=4.2u l=2.14u

* common-source stage
* 7.3 pf against about 0.25 pf of gate, corner near 3 mhz with rbcs
xccs IN GCS cap_cmim w=70u l=70u
xrbcs GCS VBCS VSS rhigh w=0.5u l=10u
* 17 ua/um at tt: gm_cs r_cs balances gm_cg r_cg through the ccs divider
xmcs X GCS VSS VSS sg13_lv_nmos w=189u l=0.13u ng=54
* l = 0.19 um for a lower gate when cold; the gate has its own bias, so that x keeps
* vdsat + 13 mv of the cs device at slow_hot
xmcas CN IBCAS X VSS sg13_lv_nmos w=162u l=0.19u ng=60

* cg replica, 1/15 of xmcg over 15 r_b, fed 100 ua
xmcgr IBCG IBCG SR VSS sg13_lv_nmos w=7.5u l=0.22u ng=3
xrbr SR VSS VSS rppd w=1u l=9.9u

* cs replica, 1/4.82 of xmcs and 1/5 of xmcas, fed 600 ua, so that xmcs carries 3.15 ma at
* tt; its area holds the noise figure's spread at tt from the replica's mismatch to 0.023 db
* rms (40 seeds of its mismatch alone); its drain sits at the level of x, and the ratio
* centres the balance over the band and leaves the noise figure at tt 0.08 db under its limit
xmcasr IBCS IBCAS XR VSS sg13_lv_nmos w=32.4u l=0.19u ng=12
xmcsr XR IBCS VSS VSS sg13_lv_nmos w=39.24u l=0.13u ng=12
xrfil IBCS VBCS VSS rhigh w=0.5u l=2u

* cascode gate: a replica of xmcas at its current density standing on 2.38 kohm, whose
* drop sets x
xmcasb IBCAS IBCAS YB VSS sg13_lv_nmos w=5.4u l=0.19u ng=2
xrcasb YB VSS VSS rppd w=1u l=8.95u

* gate rails
* the cascode gate and the cg gate are one node for ac, so that the overlap currents
* from cp and cn, which are in antiphase, cancel there instead of moving the cg gate;
* the small decoupling leaves the node a little of cn's antiphase, which pulls the two
* paths' phases together at 5 ghz
xctie IBCAS IBCG cap_cmim w=40u l=40u
xcgcg IBCG VSS cap_cmim w=10u l=10u
xcbcs VBCS VSS cap_cmim w=20u l=20u
.ends balun_core
