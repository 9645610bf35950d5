cacao-tank off current in power-down, then wake-up with a -40 dBm tone
.include ../cells/lna.spice
.include environment.spice

* supply and reference ramp with en held low, en raised in 1 ns at 1.2 us
* the ramp couples d2 into casb through m2, and casb drains through the lower
* divider resistor with a time constant near 0.45 us, so the off windows
* start at 1 us
vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

* -40 dBm available from 50 ohm is 6.325 mV of open-circuit amplitude
vsource source 0 dc 0 sin(0 6.325m 2.44e9 1.2u)
rsource source rfin_pad 50
rload rfout_pad 0 50

* time-step grid: a breakpoint every 16 ps once en rises, 25 points a period
* for the envelope fits, because ngspice at times steps past a breakpoint of
* the grid (21 ps seen on a 20 ps grid)
vgrid grid 0 pwl(0 0 16p 1m 32p 0) td=1.2u r=0
rgrid grid 0 1k

* the off window goes to its own rawfile before the grid starts, since the
* node voltages over the 390,000 points of the wake-up would take about 110 MB
* the stop condition must be deleted before resume, or it halts the run again
.control
set filetype=ascii
stop when time > 1.205u
tran 1n 2.6u
write off.raw v(vdd) v(en) i(vsupply) v(xdut.xfront.x) v(xdut.xfront.casb) v(xdut.xfront.xcore.g1) v(xdut.xfront.xcore.mirror) v(iref) v(xdut.d2)
delete all
resume
write wake.raw v(rfout_pad) v(source) v(en) v(vdd)
.endc
.end
