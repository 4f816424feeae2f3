.subckt buffer VDD VSS INP INN OUTP OUTN IBBUF

* sink reference, 1/41 of a sink with 41 times its degeneration
xmref IBBUF IBBUF SR VSS sg13_lv_nmos w=2.8u l=0.13u ng=1
xrref SR VSS VSS rppd w=0.5u l=1.32u

* followers at 63 ua/um, gm near 28 ms, bodies at their sources in an isolbox each
* the deep n-well is tied to the source too, which shorts the inner junction and leaves
* only the outer one, reverse biased by the output level, on the output
* ac coupled with their gates at vdd, because a dc-coupled gate 0.6 v below cp leaves
* the sinks no room when cold
* sinks on 20 ohm, which lowers their noise and raises their output resistance within
* the room that the output leaves at slow_cold
* 1.35 pf against about 40 ff of gate. the plate's 10 ff to the substrate sits on the core's
* output, so a larger plate costs gain and balance at 5 ghz, and a smaller one noise
xccp INP GP cap_cmim w=30u l=30u
xrgp VDD GP VSS rhigh w=0.5u l=10u
xmfp VDD GP OUTP OUTP sg13_lv_nmos w=65.1u l=0.13u ng=7
xisop OUTP OUTP VSS isolbox w=9u l=14.2u
xmsp OUTP IBBUF SP VSS sg13_lv_nmos w=114.8u l=0.13u ng=41
xrsp SP VSS VSS rppd w=12u l=0.65u

xccn INN GN cap_cmim w=30u l=30u
xrgn VDD GN VSS rhigh w=0.5u l=10u
xmfn VDD GN OUTN OUTN sg13_lv_nmos w=65.1u l=0.13u ng=7
xison OUTN OUTN VSS isolbox w=9u l=14.2u
xmsn OUTN IBBUF SN VSS sg13_lv_nmos w=114.8u l=0.13u ng=41
xrsn SN VSS VSS rppd w=12u l=0.65u
.ends buffer
