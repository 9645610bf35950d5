cacao-tank device voltages under a -10 dBm tone, amplifying or in power-down
.include ../cells/lna.spice
.include environment.spice

.param enable=1 tone_dbm=-10

* supply and reference ramp, en following the supply or held low
vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 100n {enable*vdd})
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

* tone from 1.3 us, ten time constants of rb into cin and cgs1 after the
* reference has settled
.param tone={sqrt(8*50*1e-3*10**(tone_dbm/10))}
vsource source 0 dc 0 sin(0 {tone} 2.44e9 1.3u)
rsource source rfin_pad 50
rload rfout_pad 0 50

* window of 48 periods from 2.8 us, after the gate of m1 has followed the
* tone's rectified current through rb for ten time constants
* a breakpoint every 5 ps from 2.79 us, since peaks read on ngspice's own
* steps of about 30 ps were 0.1 to 0.2 V off on the extracted core
vgrid grid 0 pwl(0 0 5p 1m 10p 0) td=2.79u r=0
rgrid grid 0 1k

.control
set filetype=ascii
tran 1n 2.8197u
write stress.raw v(source) v(rfin_pad) v(rfout_pad) v(vdd) v(vss) v(en) v(iref) v(xdut.xfront.x) v(xdut.xfront.s1) v(xdut.d2)
+ v(xdut.xfront.casb) v(xdut.xfront.casb_bias) v(xdut.xfront.enb) v(xdut.xfront.hold) v(xdut.xfront.xcore.g1) v(xdut.xfront.xcore.g2)
+ v(xdut.xfront.xcore.mirror) v(xdut.xfront.xcore.sg_gate) v(xdut.xfront.xbias.top) v(xdut.xfront.xbias.en_filtered)
.endc
.end
