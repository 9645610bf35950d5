cacao-tank power-up, idle output and a -40 dBm tone
.include ../cells/lna.spice
.include environment.spice

vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 100n {vdd})
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

* -40 dBm available from 50 ohm is 6.325 mV of open-circuit amplitude
vsource source 0 dc 0 sin(0 6.325m 2.44e9 1.62u)
rsource source rfin_pad 50
rload rfout_pad 0 50

* time-step grid: a breakpoint every 2 ps from the idle window on, to
* resolve a ring of the cascode gate at 20 to 30 GHz
vgrid grid 0 pwl(0 0 2p 1m 4p 0) td=1.6u r=0
rgrid grid 0 1k

.control
set filetype=ascii
tran 100p 1.652u
write tran.raw v(rfout_pad) v(source)
.endc
.end
