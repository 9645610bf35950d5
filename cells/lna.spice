.include coil.spice
.include lna_core.spice
.include cascode_bias.spice
.include output_match.spice
.include supply_decap.spice

.subckt lna rfin rfout vdd vss rfgnd iref

* input match
* cin follows lg, so that its bottom plate hangs behind the coil and not on
* the pad, where it coupled the ports through vss above 20 GHz
xlg rfin in coil l=8n
xcin1 gate in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin2 gate in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin3 gate in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xls s1 rfgnd coil l=0.5n

* m1 gate resistance, rsh*wf/(3*l*nf), not extracted
rgate gate g1 4.2

* interstage coil, resonates the 0.76 pF of node x at 2.44 GHz through cr
xlr x t coil l=6n

* cascode gate wiring, not extracted
lcasb casb_bias casb 150p

xcore g1 s1 x t d2 casb iref vss lna_core
xbias vdd casb_bias vss cascode_bias
xmatch vdd d2 rfout output_match
xdecap vdd vss supply_decap

* routes from the core's ports to the coils and cin, outside the core
cwire_g1 g1 vss 10f
cwire_s1 s1 vss 5f
cwire_x x vss 10f
cwire_t t vss 5f
cwire_d2 d2 vss 10f
cwire_casb casb vss 3f

* bottom plates of cin and cout, which the kit's model leaves out
cbottom_cin in vss 100f
cbottom_cout rfout vss 15f
.ends lna
