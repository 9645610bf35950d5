resistive stand-in for the cascode, showing the vector names that write stores
.subckt stage vdd m1source
rload vdd x 100
rsource x m1source 50
.ends

vsupply vdd 0 dc 1.8
xdut vdd m1source stage
lreturn m1source 0 1n

.control
set num_threads=1
set filetype=ascii
tran 10p 3n
write power.raw v(vdd) i(vsupply) i(lreturn) v(xdut.x)
.endc
.end
