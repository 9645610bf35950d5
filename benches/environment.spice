* reference source impedance, 100 uA source in the deck
rreference vdd iref 100k
creference vdd iref 1p

* ground return of rfgnd at q of 10
.param return_inductance=0.2n
lreturn rfgnd return {return_inductance}
rreturn return 0 {2*3.14159265*2.44e9*return_inductance/10}

* pads
cpad_in rfin_pad 0 150f
cpad_out rfout_pad 0 150f
