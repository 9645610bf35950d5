tone whose envelope rises as 1 - exp(-t/tau) 100 ns after en, under a fixed off current
vsupply vdd 0 dc 1.8
rleak vdd 0 500meg
vx x 0 dc 20m
ven en 0 pwl(0 0 300n 0 301n 1.8)
vsource source 0 dc 0 sin(0 6.325m 2.44e9 300n)

* three times the source amplitude, from 100 ns after the 50 % crossing of en
brfout rfout 0 v=3*v(source)*(time > 400.5n ? 1 - exp(-(time - 400.5n)/50n) : 0)
rload rfout 0 50

vgrid grid 0 pwl(0 0 16p 1m 32p 0) td=300n r=0
rgrid grid 0 1k

.control
set num_threads=1
set filetype=ascii
stop when time > 305n
tran 1n 1.3u
write off.raw v(vdd) v(en) i(vsupply) v(x)
delete all
resume
write wake.raw v(rfout) v(source) v(en) v(vdd)
.endc
.end
