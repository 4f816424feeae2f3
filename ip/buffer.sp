.subckt buffer VDD VSS INP INN OUTP OUTN IBBUF

* sink reference, 1/20 of each sink
xmref IBBUF IBBUF VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1

* followers at 44 ua/um (gm near 14 ms); ac coupled with their gates at vdd, because a
* dc-coupled gate 0.6 v below cp leaves the sinks no room when cold
* sinks at l = 0.3 um, 50 ua/um, with 0.33 v of vds at the slow corner
xccp INP GP cap_cmim w=26u l=26u
xrgp VDD GP VSS rhigh w=0.5u l=10u
xmfp VDD GP OUTP VSS sg13_lv_nmos w=45u l=0.13u ng=18
xmsp OUTP IBBUF VSS VSS sg13_lv_nmos w=40u l=0.3u ng=20

xccn INN GN cap_cmim w=26u l=26u
xrgn VDD GN VSS rhigh w=0.5u l=10u
xmfn VDD GN OUTN VSS sg13_lv_nmos w=45u l=0.13u ng=18
xmsn OUTN IBBUF VSS VSS sg13_lv_nmos w=40u l=0.3u ng=20

* routes from the core with the coupling plates, and routes to the converter
* kept while the buffer stays a schematic, since no extraction covers them
xwinp INP VSS cparasitic c=20f
xwinn INN VSS cparasitic c=20f
xwoutp OUTP VSS cparasitic c=10f
xwoutn OUTN VSS cparasitic c=10f
.ends buffer
