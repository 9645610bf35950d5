cacao-tank model, s-parameters
.include model.spice

vsupply supply 0 {vdd}
ven en_source 0 {vdd}
vport1 rfin_pad 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_pad 0 dc 0 ac 0 portnum 2 z0 50
nlna rfin_pad rfout_pad 0 lna_model

.control
set filetype=ascii
sp lin 168 2.4e9 2.4835e9
write model_sp.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
