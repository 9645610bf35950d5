cacao-tank model block, front end into the output match
.include blocks.spice

vsupply supply 0 {vdd}
ven en_source 0 {vdd}
xdecap vdd vss supply_decap

* current from the drain of m2 into the match
xfront rfin_ip d2 vdd vss rfgnd iref en lna_front
vdrain d2 d2_match dc 0
xoutput vdd d2_match rfout_pad vss lna_output

vsource source 0 dc 0 ac 1
rsource source rfin_pad 50 noisy=0
vsense rfin_pad rfin_ip dc 0
rload rfout_pad 0 50 noisy=0

.control
set filetype=ascii
ac lin 168 2.4e9 2.4835e9
write front_ac.raw v(rfin_ip) i(vsense) i(vdrain)
noise v(rfout_pad) vsource lin 168 2.4e9 2.4835e9
setplot noise1
write front_noise.raw inoise_spectrum
.endc
.end
