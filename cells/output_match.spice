.subckt output_match vdd d2 rfout

* load coil, tuned a little low so that s21 stays near 16 dB
xld vdd d2 coil l=3.3n

* series cap, 0.72 pF
xcout d2 rfout sky130_fd_pr__cap_mim_m3_1 w=19 l=19
.ends output_match
