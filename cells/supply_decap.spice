.subckt supply_decap vdd vss
*.PININFO vdd:B vss:B

* 79 pF, 44 units
* 1.3 ohm in series damps its resonance with the vdd and vss bonds (1.3 nH at
* most, near 0.5 GHz), which an undamped decap drives into oscillation
* 3.3 ohm damped it harder but left 26 mV of ripple across the rails at ff_cold
* with a -10 dBm input, past the 20 mV that the stress rows allow
xrdamp vdd mid sky130_fd_pr__res_generic_po w=60 l=1.65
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
xc23 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc24 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc25 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc26 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc27 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc28 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc29 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc30 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc31 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc32 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc33 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc34 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc35 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc36 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc37 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc38 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc39 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc40 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc41 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc42 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc43 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc44 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends supply_decap
