cacao-tank model block, compression of the front end after one power-up
.include blocks.spice

vsupply supply 0 pwl(0 0 100n {vdd})
ven en_source 0 pwl(0 0 100n {vdd})
xdecap vdd vss supply_decap

xfront rfin_pad d2 vdd vss rfgnd iref en lna_front
vdrain d2 d2_match dc 0
xoutput vdd d2_match rfout_pad vss lna_output
rload rfout_pad 0 50

* tone at 2.44 GHz from 1.6 us, -40 to -5 dBm available in 5 dB steps of 20 ns
vlevel level 0 pwl(0 0 1.6u 0
+ 1.6001u 6.3246m 1.62u 6.3246m 1.6201u 11.247m 1.64u 11.247m
+ 1.6401u 20.000m 1.66u 20.000m 1.6601u 35.566m 1.68u 35.566m
+ 1.6801u 63.246m 1.70u 63.246m 1.7001u 112.47m 1.72u 112.47m
+ 1.7201u 200.00m 1.74u 200.00m 1.7401u 355.66m)
bsource source 0 v = v(level) * sin(2*pi*2.44e9*(time - 1.6u))
rsource source rfin_pad 50

* a breakpoint every 5 ps from the tone on
vgrid grid 0 pwl(0 0 5p 1m 10p 0) td=1.6u r=0
rgrid grid 0 1k

.control
set filetype=ascii
tran 100p 1.76u
write front_tran.raw v(source) i(vdrain)
.endc
.end
