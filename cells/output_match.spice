.subckt output_match vdd d2 rfout vss
*.PININFO vdd:B d2:B rfout:O vss:B

* de-q across the coil, about 240 ohm, loads the output for stability
* it also sets the resistance that cout transforms to 50 ohm, and the swing at
* d2 that a large input puts across m2
xrload vdd d2 sky130_fd_pr__res_generic_po w=2 l=10

* series cap, 0.88 pF
xcout d2 rfout sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends output_match
