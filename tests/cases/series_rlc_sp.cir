series rlc between two 50 ohm ports, resonant at 2.44 ghz
.param f0=2.44e9 lval=5n cval={1/((2*3.141592653589793*f0)**2*lval)}
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in a 10
l1 a b {lval}
c1 b out {cval}
.control
set num_threads=1
set filetype=ascii
sp lin 600 0.1e9 60e9
write sp_wide.raw frequency s_1_1 s_2_1 s_1_2 s_2_2
sp lin 168 2.4e9 2.4835e9
write sp_band.raw frequency s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
