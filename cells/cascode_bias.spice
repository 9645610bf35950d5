.subckt cascode_bias vdd casb en enb hold vss
*.PININFO vdd:B casb:O en:I enb:O hold:O vss:B

* enable filter, 10 kohm and 0.5 pF to vss
* en comes from the board, so without it the inverter's gate carries the bounce
* of the ip's vss on top of the whole supply
xren en en_filtered vss sky130_fd_pr__res_high_po_0p69 l=21
xcen en_filtered vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* enable inverter
* sized to pull enb up with vdd during a power-up with en low, so that sdiv
* does not charge casb, which the lower divider resistor then drains slowly
xinvp enb en_filtered vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2
+ ad=1.16 as=2.32 pd=0.58 ps=9.16
xinvn enb en_filtered vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=2.58 ps=2.58

* enb hold, 1 pF to vss
* the gates of the switches couple x, d2 and the rails into enb, and the
* switches at vdd hold the whole supply against it
xcenb enb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* divider switch, in the upper leg so that casb falls to vss in power-down
* and node x follows it. about 190 ohm on, taken out of the upper resistor
xsdiv top enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4
+ ad=2.9 as=4.35 pd=1.16 ps=11.74

* casb switch, about 150 ohm to vss in power-down
* turns m2 off with the tank clamp. through the lower divider resistor alone
* casb drains in 0.45 us while the clamp holds x, and m2 draws several nC
xscasb casb enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad=0.58 as=1.16 pd=0.58 ps=5.16

* hold, high while casb is low, for the gate of the tank clamp
* keeps node x clamped through a wake-up until casb has lifted the cascode.
* released with enb, x floated with the tank while casb was still low, and a
* -10 dBm tone swung it below vss under d2 (2.05 V across m2 at ff_cold on
* the schematic, make study-clamp_on_enb)
xholdp hold casb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad=0.58 as=0.58 pd=2.58 ps=2.58
xholdn hold casb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad=0.29 as=0.29 pd=1.58 ps=1.58

* hold node held by 1 pF to vss, since the clamp's gate couples x into it
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* divider, casb at about 0.94 vdd, 47 uA at 1.8 V
xrtop top casb vss sky130_fd_pr__res_high_po_0p69 l=3.4
xrbot casb vss vss sky130_fd_pr__res_high_po_0p69 l=76

* bypass, 10.1 pF
xcbyp1 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp2 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp3 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp4 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp5 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcbyp6 casb vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends cascode_bias
