.subckt output_match vdd d2 rfout vss

* load coil, resonates d2 at 2.44 GHz with cout and the drain capacitance
* tuned at resonance, so that a bond in series with the coil moves s21 little
xld vdd d2 coil l=5.8n

* de-q across the coil, about 480 ohm, loads the output for stability
* it also sets the resistance that cout transforms to 50 ohm. a lower value
* left s22 at -9.7 dB at ff_cold, where the low-cap corner raises the q of cout
xrload vdd d2 sky130_fd_pr__res_generic_po w=2 l=20

* series cap, 0.65 pF
xcout d2 rfout sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* bottom plate of cout, which the kit's model leaves out
cbottom rfout vss 15f
.ends output_match
