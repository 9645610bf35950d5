* reference, 100 uA with 100 kohm and 1 pF, from the ip's vdd or the board supply
* the source gives up its current as iref nears its supply, as the pmos mirror
* of a bias generator does, so that an open reference switch sees no 12 V
.param reference_current=100u reference_return=0
rreference_ip reference_supply vdd {reference_return == 0 ? 1m : 1T}
rreference_board reference_supply supply {reference_return == 0 ? 1T : 1m}
breference reference_supply iref i={reference_current}*tanh((v(reference_supply)-v(iref))/50m)
rreference reference_supply iref 100k
creference reference_supply iref 1p

* enable from the sequencer's cmos output, 1 kohm
ren en_source en 1k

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
