.include coil.spice
.include lna_core.spice
.include cascode_bias.spice
.include output_match.spice
.include supply_decap.spice

.param cin_bottom=50f

.subckt lna_front rfin d2 vdd vss rfgnd iref en

* input match
* cin follows lg, so that its bottom plate hangs behind the coil and not on
* the pad, where it coupled the ports through vss above 20 GHz
xlg rfin in coil l=8n
xcin1 gate in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin2 gate in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin3 gate in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xls s1_lead rfgnd coil l=0.55n

* m1 gate resistance from the drawn core, not extracted
* fingers contacted at both ends, (re/2 + rsh*wf/(12*l))/nf = (58 + 94)/90 = 1.69 ohm
* with rsh 48.2 ohm/sq and re 117 ohm an end (0.075 um poly neck, strip, three rows
* of 152 ohm licons), plus 0.23 ohm for the gate bars strapped in a ring on metal 3 and 4
rgate gate g1 1.9

* s1 strap and its metal 3 lead, not extracted
rstrap_s1 s1 s1_lead 0.15

* interstage coil, resonates the 0.76 pF of node x at 2.44 GHz through cr
xlr x t coil l=6n

* tank clamp, closed in power-down
* with m1 and m2 off the tank leaves node x floating and resonant at the
* carrier, so a tone at rfin swings it and pumps it up, and m2 then holds more
* than the supply from drain to source
* 40 um, because 10 um still let x swing 25 mV below vss at ff_cold
xsx x enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8
+ ad=5.8 as=7.25 pd=2.32 ps=12.9

* cascode gate wiring, not extracted
lcasb casb_bias casb 150p

xcore g1 s1 x t d2 casb iref enb vss lna_core
xbias vdd casb_bias en enb vss cascode_bias

* routes from the core's ports to the coils and cin, outside the core
cwire_g1 g1 vss 10f
cwire_s1 s1 vss 5f
cwire_x x vss 10f
cwire_t t vss 5f
cwire_d2 d2 vss 10f
cwire_casb casb vss 3f
cwire_enb enb vss 5f

* bottom plate of cin, which the kit's model leaves out
* three 29 um units at 12.37 aF/um2 and 40.99 aF/um of metal 3 to substrate,
* 46 fF, and the route from lg
cbottom_cin in vss {cin_bottom}
.ends lna_front

.subckt lna rfin rfout vdd vss rfgnd iref en
xfront rfin d2 vdd vss rfgnd iref en lna_front
xmatch vdd d2 rfout vss output_match
xdecap vdd vss supply_decap
.ends lna
