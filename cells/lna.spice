.include coil.spice
.include lna_core.spice
.include cascode_bias.spice
.include output_match.spice
.include supply_decap.spice

* input match, centred on the extracted core
.param lg=7n ls=0.45n

.subckt lna_front rfin d2 vdd vss rfgnd iref en

* input match
xlg rfin lg_out coil l={lg}
xls s1_lead rfgnd coil l={ls}

* m1 gate resistance from the drawn core, not extracted
* fingers contacted at both ends, (re/2 + rsh*wf/(12*l))/nf = (58 + 94)/90 = 1.69 ohm
* with rsh 48.2 ohm/sq and re 117 ohm an end (0.075 um poly neck, strip, three rows
* of 152 ohm licons), plus 0.23 ohm for the gate bars strapped in a ring on metal 3 and 4
* placed ahead of cin, which carries the same series current with nothing
* branching off between its top plate and g1
rgate lg_out in 1.9

* s1 strap and its metal 3 lead, not extracted
* the lead is 25.9 um wide and 55.7 um long past sg, 0.1 ohm at 0.047 ohm/sq
rstrap_s1 s1 s1_lead 0.21

* interstage coil, resonates the 0.76 pF of node x at 2.44 GHz through cr
xlr x t coil l=6n

* cascode gate wiring, not extracted
lcasb casb_bias casb 150p

xcore in s1 x t d2 casb iref enb hold vss lna_core
xbias vdd casb_bias en enb hold vss cascode_bias

* routes from the core's ports to the coils and the bias leaf
cwire_in in vss 10f
cwire_s1 s1 vss 5f
cwire_x x vss 10f
cwire_t t vss 5f
cwire_d2 d2 vss 10f
cwire_casb casb vss 3f
cwire_enb enb vss 5f
cwire_hold hold vss 5f
.ends lna_front

* output side: the load coil with the drawn match
* the load coil, tuned at resonance with cout and the drain capacitance, so that
* a bond in series with it moves s21 little
.subckt lna_output vdd d2 rfout vss
xld vdd d2 coil l=5.2n
xmatch vdd d2 rfout vss output_match
.ends lna_output

.subckt lna rfin rfout vdd vss rfgnd iref en
xfront rfin d2 vdd vss rfgnd iref en lna_front
xoutput vdd d2 rfout vss lna_output
xdecap vdd vss supply_decap
.ends lna
