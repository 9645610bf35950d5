mirror ratio of lna_core with m1's drain at vgs(mb)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lna_core.spice
.temp 27

ireference 0 iref 111u
ehold x 0 xcore.mirror 0 1
vsource s1 0 0
vcascode casb 0 0
vdrain d2 0 1.8
* enb low, so sref conducts and spd is open
venable enb 0 0
xcore g1 s1 x t d2 casb iref enb 0 lna_core

.control
set filetype=ascii
op
write mirror_op.raw v(iref) v(xcore.mirror) i(vsource)
.endc
.end
