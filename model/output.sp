cacao-tank model block, output match driven by a test current
.include blocks.spice

vsupply supply 0 {vdd}
ven en_source 0 {vdd}
xdecap vdd vss supply_decap

xoutput vdd d2 rfout vss lna_output

itest 0 d2 dc 0 ac 1
rsource rfin_pad 0 50
vsense rfout rfout_pad dc 0
rload rfout_pad 0 50

.control
set filetype=ascii
ac lin 168 2.4e9 2.4835e9
write output_ac.raw v(d2) v(rfout) i(vsense)
.endc
.end
