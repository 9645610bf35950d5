cacao-tank operating point and headroom
.include ../cells/lna.spice
.include environment.spice

vsupply supply 0 {vdd}
ven en_source 0 {vdd}
xdut rfin_pad rfout_pad vdd vss rfgnd iref en lna

rsource rfin_pad 0 50
rload rfout_pad 0 50

* replicas of m1, m2 and mb at the core's node voltages
* the core may be an extracted netlist whose devices are renumbered, so vdsat
* is read from these copies, which the behavioural sources bias without
* loading the amplifier
* each replica is one finger as extracted, because the kit scales its corner
* threshold shift with the instance width, so a copy of the whole nf=90
* device would not take the shift of the extracted fingers at ss and ff
bm1_drain m1_drain 0 v=v(xdut.xfront.x)
bm1_gate m1_gate 0 v=v(xdut.xfront.xcore.g1)
bm1_source m1_source 0 v=v(xdut.xfront.s1)
bm2_drain m2_drain 0 v=v(xdut.d2)
bm2_gate m2_gate 0 v=v(xdut.xfront.casb)
bmb_gate mb_gate 0 v=v(xdut.xfront.xcore.mirror)
bbody body 0 v=v(vss)

xreplica_m1 m1_drain m1_gate m1_source body sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 nf=1
+ ad=0.5775 as=0.5775 pd=3.83 ps=3.83
xreplica_m2 m2_drain m2_gate m1_drain body sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 nf=1
+ ad=0.5775 as=0.5775 pd=3.83 ps=3.83
xreplica_mb mb_gate mb_gate body body sky130_fd_pr__nfet_01v8 l=0.15 w=3.5 nf=1
+ ad=0.5775 as=0.5775 pd=3.83 ps=3.83

.control
op
let v_x = v(xdut.xfront.x) - v(vss)
let v_casb = v(xdut.xfront.casb) - v(vss)
let v_iref = v(iref) - v(vss)
let v_mirror = v(xdut.xfront.xcore.mirror) - v(vss)
let vgs_m2_v = v(xdut.xfront.casb) - v(xdut.xfront.x)
print v_x v_casb v_iref v_mirror vgs_m2_v

* reference current into the ip, and what the source has left of its supply
let i_reference_ua = (@breference[i] + (v(reference_supply) - v(iref)) / 100k) * 1e6
let reference_compliance_v = v(reference_supply) - v(iref)
print i_reference_ua reference_compliance_v

* vds - vdsat of the three devices in the signal and bias paths
let headroom_m1_v = v(m1_drain) - v(m1_source) - @m.xreplica_m1.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_m2_v = v(m2_drain) - v(m1_drain) - @m.xreplica_m2.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_mb_v = v(mb_gate) - v(body) - @m.xreplica_mb.msky130_fd_pr__nfet_01v8[vdsat]
print headroom_m1_v headroom_m2_v headroom_mb_v
.endc
.end
