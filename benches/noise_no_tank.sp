cacao-tank noise figure across the band, lr left out
.include ../cells/lna.spice
.include environment.spice

vsupply supply 0 {vdd}
ven en_source 0 {vdd}
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

vsource source 0 dc 0 ac 1
rsource source rfin_pad 50 noisy=0
rload rfout_pad 0 50 noisy=0

.control
set filetype=ascii

* open the tank branch, 1 Tohm in series with lr
alter r.xdut.xfront.xlr.r1 resistance = 1e12

noise v(rfout_pad) vsource lin 168 2.4e9 2.4835e9
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
