.subckt lna_core in s1 x t d2 casb iref enb hold vss
*.PININFO in:I s1:B x:B t:B d2:B casb:I iref:I enb:I hold:I vss:B

* input coupling, 5 pF, bottom plate toward lg
xcin1 g1 in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin2 g1 in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin3 g1 in sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* input device, 90 fingers of 3.5 um at 4.6 mA (14.6 uA/um), fT of 24 GHz at tt
* against a peak of 57 GHz near 290 uA/um (ft bench), backed off for noise and power
xm1 x g1 s1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=315 nf=90
+ ad=45.675 as=46.69 pd=26.1 ps=33.68

* cascode, same fingers as m1
xm2 d2 g2 x vss sky130_fd_pr__nfet_01v8 l=0.15 w=315 nf=90
+ ad=45.675 as=46.69 pd=26.1 ps=33.68

* de-q of the 150 pH gate wiring, 10 ohm at the generator's least length
xrdeq casb bypass sky130_fd_pr__res_generic_po w=8 l=1.65

* local gate bypass, 2.5 pF
* the 150 pH alone resonates with cgs2 near 20 GHz, where the gate of m2 shows
* tens of ohms of negative resistance, so the gate is held to ground here
xcbyp1 bypass vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbyp2 bypass vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* 12 ohm from the bypass to the gate strap
* damps the route inductance that extraction does not see, up to 150 pH
xrg2 bypass g2 sky130_fd_pr__res_generic_po w=6.6 l=1.65

* tank capacitor, 10.1 pF, series resonance with lr near 0.65 GHz
xcr1 t vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr2 t vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr3 t vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr4 t vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr5 t vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcr6 t vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* reference switch, open in power-down
* a pmos with its well on iref, because an nmos with its gate at vdd stays in
* weak inversion at ss and 1.62 V. its on-resistance also keeps the iref line
* outside the ip off the mirror bypass at rf
xsref mirror enb iref iref sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2
+ ad=1.45 as=2.9 pd=0.58 ps=11.16

* power-down pull-down of the mirror, and through rb of the gate of m1
xspd mirror enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=1.58 ps=1.58

* mirror, 2 fingers of m1's unit for a 1:45 ratio
xmb mirror mirror vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=2
+ ad=1.015 as=2.03 pd=0.58 ps=8.16

* mirror gate bypass, 2.5 pF
xcb1 mirror vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcb2 mirror vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* feed to m1 gate, 20 kohm keeps its noise out of the match
xrb mirror g1 vss sky130_fd_pr__res_high_po_0p69 l=42

* input switch, g1 to s1, closed in power-down
* a tone at rfin pulls s1 below vss through ls and the return, so a thin gate
* at enb would hold more than 2 V. thick oxide, and wide enough to keep g1
* under m1's threshold with +5 dBm at the pin
xsg g1 sg_gate s1 vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=140 nf=14
+ ad=20.3 as=23.2 pd=4.06 ps=24.64

* 20 kohm into its gate, which otherwise pumps enb with the tone
xrsg enb sg_gate vss sky130_fd_pr__res_high_po_0p69 l=42

* tank clamp, closed in power-down and until casb is up again
* with m1 and m2 off the tank leaves node x floating and resonant at the
* carrier, so a tone at rfin swings it and pumps it up, and m2 then holds more
* than the supply from drain to source
* 40 um, because 10 um still let x swing 25 mV below vss at ff_cold
xsx x hold vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8
+ ad=5.8 as=7.25 pd=2.32 ps=12.9
.ends lna_core
