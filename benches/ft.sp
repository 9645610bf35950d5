cacao-tank transit frequency of m1 at its bias and at its peak
.include ../cells/lna.spice
.include environment.spice

vsupply supply 0 {vdd}
ven en_source 0 {vdd}
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

rsource rfin_pad 0 50
rload rfout_pad 0 50

* replica of m1 at the core's node voltages, one finger as extracted
* the core may be an extracted netlist whose devices are renumbered, so gm and
* the gate capacitance are read from copies that these sources bias
bm1_drain m1_drain 0 v=v(xdut.xfront.x)
bm1_gate m1_gate 0 v=v(xdut.xfront.xcore.g1)
bm1_source m1_source 0 v=v(xdut.xfront.s1)
bbody body 0 v=v(vss)

xreplica_m1 m1_drain m1_gate m1_source body sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 nf=1
+ ad=0.5775 as=0.5775 pd=3.83 ps=3.83

* second copy, gate swept at the vds and vsb of m1
vsweep sweep_gate m1_source 0
xsweep_m1 m1_drain sweep_gate m1_source body sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 nf=1
+ ad=0.5775 as=0.5775 pd=3.83 ps=3.83

.control
op

* fT at the bias
* ngspice's bsim4 cgg leaves out the overlap and fringe capacitances, which are
* added here so that cgg matches the small-signal gate admittance
let gm = @m.xreplica_m1.msky130_fd_pr__nfet_01v8[gm]
let cgg = @m.xreplica_m1.msky130_fd_pr__nfet_01v8[cgg] + @m.xreplica_m1.msky130_fd_pr__nfet_01v8[cgso] + @m.xreplica_m1.msky130_fd_pr__nfet_01v8[cgdo] + @m.xreplica_m1.msky130_fd_pr__nfet_01v8[cgbo]
let ft_bias_ghz = gm / (2 * pi * cgg) / 1e9
let density_bias_ua_um = @m.xreplica_m1.msky130_fd_pr__nfet_01v8[id] / @m.xreplica_m1.msky130_fd_pr__nfet_01v8[w]
let vgs_bias_v = v(m1_gate) - v(m1_source)
let overdrive_bias_v = vgs_bias_v - @m.xreplica_m1.msky130_fd_pr__nfet_01v8[vth]
print ft_bias_ghz density_bias_ua_um vgs_bias_v overdrive_bias_v

* fT over vgs
save v(sweep_gate) v(m1_source)
save @m.xsweep_m1.msky130_fd_pr__nfet_01v8[gm] @m.xsweep_m1.msky130_fd_pr__nfet_01v8[id]
save @m.xsweep_m1.msky130_fd_pr__nfet_01v8[vth] @m.xsweep_m1.msky130_fd_pr__nfet_01v8[cgg]
save @m.xsweep_m1.msky130_fd_pr__nfet_01v8[cgso] @m.xsweep_m1.msky130_fd_pr__nfet_01v8[cgdo]
save @m.xsweep_m1.msky130_fd_pr__nfet_01v8[cgbo]
dc vsweep 0.3 1.8 5m
let vgs = v(sweep_gate) - v(m1_source)
let cgg = @m.xsweep_m1.msky130_fd_pr__nfet_01v8[cgg] + @m.xsweep_m1.msky130_fd_pr__nfet_01v8[cgso] + @m.xsweep_m1.msky130_fd_pr__nfet_01v8[cgdo] + @m.xsweep_m1.msky130_fd_pr__nfet_01v8[cgbo]
let ft = @m.xsweep_m1.msky130_fd_pr__nfet_01v8[gm] / (2 * pi * cgg) / 1e9
let density = @m.xsweep_m1.msky130_fd_pr__nfet_01v8[id] / @m.xsweep_m1.msky130_fd_pr__nfet_01v8[w]
let overdrive = vgs - @m.xsweep_m1.msky130_fd_pr__nfet_01v8[vth]

* figures at the peak
let ft_peak_ghz = vecmax(ft)
let peak = ft ge ft_peak_ghz
let density_peak_ua_um = mean(peak * density) / mean(peak)
let vgs_peak_v = mean(peak * vgs) / mean(peak)
let overdrive_peak_v = mean(peak * overdrive) / mean(peak)
let ft_ratio = op1.ft_bias_ghz / ft_peak_ghz
print ft_peak_ghz density_peak_ua_um vgs_peak_v overdrive_peak_v ft_ratio
.endc
.end
