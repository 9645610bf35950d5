.subckt cascode_bias vdd casb vss

* divider, casb at about 0.94 vdd, 47 uA at 1.8 V
xrtop vdd casb vss sky130_fd_pr__res_high_po_0p69 l=3.8
xrbot casb vss vss sky130_fd_pr__res_high_po_0p69 l=76

* bypass, 10.1 pF
xcbyp1 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp2 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp3 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp4 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp5 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp6 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends cascode_bias
