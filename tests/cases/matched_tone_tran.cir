2.44 ghz tone through a 6 dB pi attenuator between 50 ohm ports
vsource source 0 dc 0 sin(0 0.1 2.44e9 2n)
rs source rfin 50
rshunt1 rfin 0 150
rseries rfin rfout 37.5
rshunt2 rfout 0 150
rl rfout 0 50
.control
set num_threads=1
set filetype=ascii
tran 1p 8n 0 1p
write tran.raw v(rfout) v(source)
.endc
.end
