cacao-tank two tones at 2.435 and 2.445 GHz after power-up
.include ../cells/lna.spice
.include environment.spice

vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 100n {vdd})
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

* power available from 50 ohm in each tone
.param tone_dbm=-30
.param tone={sqrt(8*50*1e-3*10**(tone_dbm/10))}
vlow source middle dc 0 sin(0 {tone} 2.435e9 1.6u)
vhigh middle 0 dc 0 sin(0 {tone} 2.445e9 1.6u)
rsource source rfin_pad 50
rload rfout_pad 0 50

* read from 2.1 us, after the bias has followed the tones
* a breakpoint every 2 ps from 1.9 us, since the products lie 60 dB below the
* tones and a window read straight after coarser steps was 1.7 dB off
vgrid grid 0 pwl(0 0 2p 1m 4p 0) td=1.9u r=0
rgrid grid 0 1k

.control
set filetype=ascii
tran 100p 2.5u
write two_tone.raw v(rfout_pad) v(source)
.endc
.end
