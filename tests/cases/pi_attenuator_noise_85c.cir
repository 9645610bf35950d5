6 dB pi attenuator at 85 C between noiseless 50 ohm terminations
.temp 85
vs source 0 dc 0 ac 1
rs source in 50 noisy=0
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150
rl out 0 50 noisy=0
.control
set num_threads=1
set filetype=ascii
noise v(out) vs lin 31 2.3e9 2.6e9
setplot noise1
write noise.raw frequency inoise_spectrum
.endc
.end
