* satbalun noise figure, with checks on the poly resistors' noise and on a resistive pad
.include testbench.sp

xsensor rfin sensor_ac r=51

* lone resistors of the kinds used in the ip, carrying 1 ua so that the op gives their value
iprobeppd 0 nppd dc 1u ac 1
xlonerppd nppd 0 0 rppd w=1u l=2u
iprobehigh 0 nhigh dc 1u ac 1
xlonerhigh nhigh 0 0 rhigh w=0.5u l=10u

* resistive pad from the same noiseless source, whose noise figure has a closed form
xpadsensor padin sensor_ac r=51
rpadseries padin padout 20
rpadshunt padout 0 100

.control
set filetype=ascii
set appendwrite
op
let rppd = v(nppd) * 1e6
let rhigh = v(nhigh) * 1e6
let source_ohm = @r.xsensor.rsrc[resistance]
let pad_source_ohm = @r.xpadsensor.rsrc[resistance]
let pad_coupling_f = @c.xpadsensor.ccouple[capacitance]
let pad_series_ohm = @rpadseries[resistance]
let pad_shunt_ohm = @rpadshunt[resistance]
write noise.raw rppd rhigh source_ohm pad_source_ohm pad_coupling_f pad_series_ohm pad_shunt_ohm

noise v(outp,outn) v.xsensor.vsig lin 31 2e9 5e9
setplot previous
write noise.raw inoise_spectrum onoise_spectrum

noise v(nppd) iprobeppd dec 2 1e7 1e8
setplot previous
write noise.raw onoise_spectrum

noise v(nhigh) iprobehigh dec 2 1e7 1e8
setplot previous
write noise.raw onoise_spectrum

noise v(padout) v.xpadsensor.vsig lin 31 2e9 5e9
setplot previous
write noise.raw inoise_spectrum

* contribution of every noise source at 5 ghz
noise v(outp,outn) v.xsensor.vsig lin 1 5e9 5e9 1
* with a summary count the spectral plot stays the current one
write noise.raw all
.endc
.end
