cacao-tank model, noise
.include model.spice

vsupply supply 0 {vdd}
ven en_source 0 {vdd}
nlna rfin_pad rfout_pad 0 lna_model
vsource source 0 dc 0 ac 1
rsource source rfin_pad 50 noisy=0
rload rfout_pad 0 50 noisy=0

.control
set filetype=ascii
noise v(rfout_pad) vsource lin 168 2.4e9 2.4835e9
setplot noise1
write model_noise.raw inoise_spectrum
.endc
.end
