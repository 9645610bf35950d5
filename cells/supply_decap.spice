.subckt supply_decap vdd vss

* 40 pF, 22 units
* 6 ohm in series damps its resonance with the vdd and vss bonds (1.3 nH at
* most, near 0.7 GHz), which an undamped decap drives into oscillation
xrdamp vdd mid sky130_fd_pr__res_generic_po w=13.3 l=1.65
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc21 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends supply_decap
