cacao-tank model, two tones of -30 dBm at 2.435 and 2.445 GHz
.include model.spice

vsupply supply 0 {vdd}
ven en_source 0 {vdd}
nlna rfin_pad rfout_pad 0 lna_model

* -30 dBm available from 50 ohm is 20 mV of open-circuit amplitude
vlow source middle dc 0 sin(0 20m 2.435e9)
vhigh middle 0 dc 0 sin(0 20m 2.445e9)
rsource source rfin_pad 50
rload rfout_pad 0 50

.control
set filetype=ascii
tran 2p 220n 0 2p
write model_two_tone.raw v(rfout_pad)
.endc
.end
