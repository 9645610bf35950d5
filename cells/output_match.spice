.subckt output_match vdd d2 rfout vss

* load coil, resonates d2 at 2.44 GHz with cout and the drain capacitance
* tuned at resonance, so that a bond in series with the coil moves s21 little
xld vdd d2 coil l=5.2n

* de-q across the coil, about 240 ohm, loads the output for stability
* it also sets the resistance that cout transforms to 50 ohm, and the swing at
* d2 that a large input puts across m2
xrload vdd d2 sky130_fd_pr__res_generic_po w=2 l=10

* series cap, 0.88 pF
xcout d2 rfout sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* bottom plate of cout, which the kit's model leaves out
cbottom rfout vss 20f
.ends output_match
