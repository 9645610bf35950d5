Cascode divider ratio
=====================

The plan puts CASB near 0.70 VDD and V(X) within 50 mV of VGS(Mb). Both cannot
hold with this device.

Cause
-----

At 16 uA/um and L = 0.15 um, nfet_01v8 needs a VGS of about 0.80 V at tt, with
a threshold near 0.72 V. M2 carries the same current density with its source
at 0.8 V and its body at VSS, so body effect raises its VGS to about 0.89 V.
V(X) = VGS(Mb) therefore needs CASB at about 1.69 V, which is 0.94 VDD. A tap
at 0.70 VDD (1.26 V) would give V(X) near 0.37 V, and the mirror ratio would
drop by roughly 20 %.

Fix
---

The divider is 2.3 kohm over 36 kohm of res_high_po, which sets CASB at about
0.94 VDD with 47 uA. The sp bench gives V(X) of 0.81 V against 0.80 V for
VGS(Mb) at tt. The lowest V(X) is 0.60 V at ss_cold, where M1 still has more
than 0.4 V of VDS above VDSAT. The headroom rows (headroom_m1_v,
headroom_m2_v, headroom_mb_v) hold 0.15 V at every corner.
