cacao-tank transmit tone at rfin, starting a set delay after en falls
.include ../cells/lna.spice
.include environment.spice

.param tone_dbm=5

* supply and reference ramp with en following, en low from 2.0 us
vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 100n {vdd} 2.0u {vdd} 2.001u 0)
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

* the transmitter's tone, from 50 ns after en falls
.param tone={sqrt(8*50*1e-3*10**(tone_dbm/10))}
vsource source 0 dc 0 sin(0 {tone} 2.44e9 2.05u)
rsource source rfin_pad 50
rload rfout_pad 0 50

* a breakpoint every 4 ps from the tone's start
vgrid grid 0 pwl(0 0 4p 1m 8p 0) td=2.049u r=0
rgrid grid 0 1k

.control
set filetype=ascii
tran 1n 2.111u
write transmit.raw v(source) v(rfin_pad) v(rfout_pad) v(vdd) v(vss) v(en) v(iref) v(xdut.xfront.x) v(xdut.xfront.s1) v(xdut.d2)
+ v(xdut.xfront.casb) v(xdut.xfront.casb_bias) v(xdut.xfront.enb) v(xdut.xfront.hold) v(xdut.xfront.xcore.g1) v(xdut.xfront.xcore.g2)
+ v(xdut.xfront.xcore.mirror) v(xdut.xfront.xcore.sg_gate) v(xdut.xfront.xbias.top) v(xdut.xfront.xbias.en_filtered)
.endc
.end
