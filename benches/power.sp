cacao-tank supply power after power-up
.include ../cells/lna.spice
.include environment.spice

* 100 ns ramp of supply and reference
vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 100n {vdd})
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

rsource rfin_pad 0 50
rload rfout_pad 0 50

* rb*(cin + cgs1) is 110 ns at tt and 125 ns with high poly resistance, so
* the last two 100 ns windows start after ten time constants at every corner
.control
set filetype=ascii
tran 1n 1.8u
write power.raw v(vdd) i(vsupply) i(lreturn) v(xdut.xfront.x)
.endc
.end
