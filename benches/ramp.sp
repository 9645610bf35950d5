cacao-tank device voltages during the supply ramp, en tied to the supply
.include ../cells/lna.spice
.include environment.spice

.param rise_time=50n

* linear ramp from 10 ns, en and the reference following the supply
vsupply supply 0 pwl(0 0 10n 0 {10n + rise_time} {vdd})
ven en_source 0 pwl(0 0 10n 0 {10n + rise_time} {vdd})
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

rsource rfin_pad 0 50
rload rfout_pad 0 50

* a breakpoint every 4 ps through the ramp and 150 ns of the bond's ringing
* the gate of m1 is still rising through rb at the end of the window, so only
* the peaks near the limit, which the rails set, must have settled by then
vgrid grid 0 pwl(0 0 4p 1m 8p 0) td=9n r=0
rgrid grid 0 1k

.control
set filetype=ascii
tran 1n 211n
write ramp.raw v(rfin_pad) v(rfout_pad) v(vdd) v(vss) v(en) v(iref) v(xdut.xfront.x) v(xdut.xfront.s1) v(xdut.d2)
+ v(xdut.xfront.casb) v(xdut.xfront.casb_bias) v(xdut.xfront.enb) v(xdut.xfront.hold) v(xdut.xfront.xcore.g1) v(xdut.xfront.xcore.g2)
+ v(xdut.xfront.xcore.mirror) v(xdut.xfront.xcore.sg_gate) v(xdut.xfront.xbias.top) v(xdut.xfront.xbias.en_filtered)
.endc
.end
