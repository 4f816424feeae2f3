resistive pad at 85 c behind a noiseless 51 ohm source and a 2 pf coupling capacitor
vsig src 0 dc 0 ac 1
rsrc src node 51 noisy=0
ccouple node in 2p
rseries in out 20
rshunt out 0 100
.temp 85

.control
set filetype=ascii
noise v(out) vsig lin 9 1e9 5e9
setplot previous
write pad_noise.raw inoise_spectrum onoise_spectrum
.endc

.end
