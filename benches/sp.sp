cacao-tank s-parameters
.include ../cells/lna.spice
.include environment.spice

vsupply supply 0 {vdd}
.param enable=1
ven en_source 0 {enable*vdd}
vport1 rfin_pad 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_pad 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

.control
set filetype=ascii

* 100 MHz steps, so 20 GHz is a point
sp lin 600 0.1e9 60e9
write sp_wide.raw S_1_1 S_2_1 S_1_2 S_2_2

* 0.5 MHz steps, so 2.44 GHz is a point
sp lin 168 2.4e9 2.4835e9
write sp_band.raw S_1_1 S_2_1 S_1_2 S_2_2

* s21 at the carrier with no vdd bond and with 1 nH
alterparam vdd_bond=0
reset
sp lin 1 2.44e9 2.44e9
let s21_no_bond = db(S_2_1)
set s21_no_bond = "$&s21_no_bond"
alterparam vdd_bond=1n
reset
sp lin 1 2.44e9 2.44e9
let s21_vdd_bond_shift_db = abs(db(S_2_1) - $s21_no_bond)
print s21_vdd_bond_shift_db
.endc
.end
