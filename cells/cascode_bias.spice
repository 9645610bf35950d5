.subckt cascode_bias vdd casb vss

* divider, casb at about 0.94 vdd, 47 uA at 1.8 V
xrtop vdd casb vss sky130_fd_pr__res_high_po w=1 l=6
xrbot casb vss vss sky130_fd_pr__res_high_po w=1 l=110

* bypass, 10 pF
xcbyp1 casb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcbyp2 casb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcbyp3 casb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcbyp4 casb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends cascode_bias
