transconductance stage with shunt feedback, a non-reciprocal two-port
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 75
cin in 0 0.3p
gm out 0 in 0 40m
rout out 0 300
cout out 0 0.1p
rf in out 5k
cf in out 20f
.control
set num_threads=1
set filetype=ascii
sp lin 600 0.1e9 60e9
write sp_wide.raw frequency s_1_1 s_2_1 s_1_2 s_2_2
sp lin 168 2.4e9 2.4835e9
write sp_band.raw frequency s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
