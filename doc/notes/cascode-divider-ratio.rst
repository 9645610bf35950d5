Cascode divider ratio
=====================

The first estimate put CASB near 0.70 VDD and V(X) within 50 mV of VGS(Mb).
Both cannot hold with this device.

Cause
-----

At 16 uA/um and L = 0.15 um, Mb sits at 0.80 V of VGS at tt. M2 carries the
same current density with its source at V(X) and its body at VSS, so body
effect raises its VGS to 0.88 V. V(X) equal to VGS(Mb) therefore needs CASB
near 1.69 V, which is 0.94 VDD. The divider tapped at 0.70 VDD
(``make study-divider_070``, op bench on the schematic) puts V(X) at 0.45 V at
tt and 0.28 V at ss_cold, 0.35 V below the diode's VDS at tt. M1 then no
longer copies the mirror at 1:45, and its headroom at ss_cold falls to 0.20 V.

Fix
---

The divider is 2.3 kohm over 36 kohm of res_high_po_0p69, which sets CASB at
0.94 VDD with 47 uA. The op bench gives V(X) of 0.81 V against 0.80 V for
VGS(Mb) at tt, and 0.60 V at ss_cold, where M1 still has 0.52 V of VDS above
VDSAT (schematic, ``signoff sim signoff/lna.toml op --schematic``). The
headroom rows hold 0.15 V at every corner.
