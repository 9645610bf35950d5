cacao-tank charge and off current of power-down entry
.include ../cells/lna.spice
.include environment.spice

* supply and reference ramp with en following, en low from 2.0 us
vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 100n {vdd} 2.0u {vdd} 2.001u 0)
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

rsource rfin_pad 0 50
rload rfout_pad 0 50

.control
set filetype=ascii
tran 1n 3.0u
write entry.raw v(vdd) v(en) i(vsupply) v(xdut.xfront.x) v(xdut.xfront.casb) v(xdut.xfront.hold) v(xdut.xfront.xcore.g1)
.endc
.end
