cacao-tank device voltages through power-down entry and wake-up under a -10 dBm tone
.include ../cells/lna.spice
.include environment.spice

.param tone_dbm=-10

* supply and reference ramp with en following, en low from 2.0 us to 2.4 us
vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 100n {vdd} 2.0u {vdd} 2.001u 0 2.4u 0 2.401u {vdd})
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

* tone from 1.3 us, as in the stress bench
.param tone={sqrt(8*50*1e-3*10**(tone_dbm/10))}
vsource source 0 dc 0 sin(0 {tone} 2.44e9 1.3u)
rsource source rfin_pad 50
rload rfout_pad 0 50

* a breakpoint every 4 ps for 100 ns from the fall of en and 60 ns from its
* rise, where the device voltages are read
* the gates of m1 and m2 are still discharging at the end of the entry window,
* so only the peaks of 1 V or more, which the rails set, must have settled
* the first grid is stopped by moving its delay out of the run, since a
* repeating pwl has no end of its own
vgrid grid 0 pwl(0 0 4p 1m 8p 0) td=1.999u r=0
vgrid_wake grid_wake 0 pwl(0 0 4p 1m 8p 0) td=2.399u r=0
rgrid grid 0 1k
rgrid_wake grid_wake 0 1k

* the stop condition must be deleted before resume, or it halts the run again
.control
set filetype=ascii
stop when time > 2.101u
tran 1n 2.46u
alter vgrid td = 1
delete all
resume
write edges.raw v(source) v(rfin_pad) v(rfout_pad) v(vdd) v(vss) v(en) v(iref) v(xdut.xfront.x) v(xdut.xfront.s1) v(xdut.d2)
+ v(xdut.xfront.casb) v(xdut.xfront.casb_bias) v(xdut.xfront.enb) v(xdut.xfront.hold) v(xdut.xfront.xcore.g1) v(xdut.xfront.xcore.g2)
+ v(xdut.xfront.xcore.mirror) v(xdut.xfront.xcore.sg_gate) v(xdut.xfront.xbias.top) v(xdut.xfront.xbias.en_filtered)
.endc
.end
