Replica devices
===============

The op and ft benches read VDSAT, gm and the gate capacitance from replicas of
M1, M2 and Mb that behavioural sources bias at the core's node voltages,
because the extracted core renumbers its devices. The first replicas copied
the schematic's instances (M1 and M2 as w = 315 um with nf = 90, Mb as w = 7
um with nf = 2).

Cause
-----

The extracted core holds each finger as its own device of w = 3.5 um, and the
kit's nfet_01v8 scales its corner threshold shift with the instance width by
(0.035·7/w + 0.965). A finger of 3.5 um takes 1.035 times the corner shift and
the whole nf = 90 instance 0.966 times, so at ss and ff the copied replica
sat 7 % of the corner shift away from the devices that the sign-off
simulates.
The same factor separates the schematic of the core from its extraction at
those corners.

Fix
---

Each replica is one finger as extracted (w = 3.5 um, nf = 1, with the junction
areas of an inner finger), and test_op_replicas holds its length and finger
width to the core's devices. VDSAT, fT and current density are per finger, so
they need no scaling. The ft bench gives 14.6 uA/um and 24.0 GHz at tt with
either replica, and the op bench's headroom rows move by less than 10 mV at
every corner.
