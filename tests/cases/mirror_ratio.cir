mirror ratio of lna_core with m1's drain at vgs(mb)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lna_core.spice
.temp 27

ireference 0 iref 111u
bhold x 0 v=v(xcore.mirror)
venable enb 0 0
vhold hold 0 0
vinput in 0 0
vsource s1 0 0
vcascode casb 0 0
vdrain d2 0 1.8
xcore in s1 x t d2 casb iref enb hold 0 lna_core

.control
set filetype=ascii
op
write mirror_op.raw v(xcore.mirror) i(vsource)
.endc
.end
