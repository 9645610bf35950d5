Cascode gate route
==================

The route from the gate bypass to the fingers of M2 has some inductance, and
M2 has a distributed gate resistance of about 4.2 ohm. The schematic has
neither, and Magic extracts no inductance, so no bench of the design sees
them.

Cause
-----

Without a resistor between the bypass and the gate, such a route forms a
second gate loop of the common-gate device, which the bypass no longer damps.
A route of 2 nH, far beyond what can be drawn, shows how that loop fails: K
falls to 0.09 at tt and -0.23 at ss_cold
(``make gate-route ROUTE_INDUCTANCE=1f,2n``, which exits non-zero).

Fix
---

``xrg2`` is a 12 ohm res_generic_po between the bypass and the gate of M2.
``make gate-route`` applies the study patch (route inductance and M2 gate
resistance at the gate of M2) to a copy of the project and runs the sp bench
on the schematic at the four corners, with 1 fF, 50, 100 and 150 pH of route
and at every RFGND return and supply bond of the rows. It fails when any run
or row fails. Its last run gave these least values at the nominal returns.

==========  ========================  ==========================
Corner      k_min, 0.1 to 20 GHz      k_min_60ghz, 20 to 60 GHz
==========  ========================  ==========================
tt          1.27 (150 pH)             1.016 (1 fF)
ss_hot      1.33 (150 pH)             1.018 (1 fF)
ss_cold     1.27 (150 pH)             1.017 (1 fF)
ff_cold     1.22 (150 pH)             1.014 (1 fF)
==========  ========================  ==========================

Over every return and bond of the rows, the least K is 1.16 (ff_cold, 0.3 nH
return, 150 pH of route). No case of the sweep failed. The layout script
prints the drawn route length against its limit of 150 um, about 150 pH at
1 nH/mm.
