cacao-tank s-parameters and operating point
.include ../cells/lna.spice
.include environment.spice

vsupply vdd 0 {vdd}
ireference vdd iref 100u
vport1 rfin_pad 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout_pad 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin_pad rfout_pad vdd 0 rfgnd iref lna

.control
set filetype=ascii
op
let v_x = v(xdut.x)
print v_x

* vds - vdsat of the three devices in the signal and bias paths
let headroom_m1_v = v(xdut.x) - v(xdut.s1) - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_m2_v = v(xdut.d2) - v(xdut.x) - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_mb_v = v(iref) - @m.xdut.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat]
print headroom_m1_v headroom_m2_v headroom_mb_v

* 100 MHz steps, so 20 GHz is a point
sp lin 600 0.1e9 60e9
write sp_wide.raw S_1_1 S_2_1 S_1_2 S_2_2

* 0.5 MHz steps, so 2.44 GHz is a point
sp lin 168 2.4e9 2.4835e9
write sp_band.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
