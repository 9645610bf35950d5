* reference source impedance, 100 uA source in the deck
rreference vdd iref 100k
creference vdd iref 1p

* ground return of rfgnd at q of 10
.param return_inductance=0.2n
lreturn rfgnd return {return_inductance}
rreturn return 0 {2*3.14159265*2.44e9*return_inductance/10}

* supply bonds, 0.3 ohm a nH
.param vss_bond=0.2n vdd_bond=0.5n
lvss_bond vss vss_bond_mid {vss_bond}
rvss_bond vss_bond_mid 0 {0.3*vss_bond/1n + 1m}
lvdd_bond supply vdd_bond_mid {vdd_bond}
rvdd_bond vdd_bond_mid vdd {0.3*vdd_bond/1n + 1m}

* pads
cpad_in rfin_pad 0 150f
cpad_out rfout_pad 0 150f
