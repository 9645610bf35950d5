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
A route of 2 nH, far beyond what can be drawn, shows how that loop fails
(``make gate-route ROUTE_INDUCTANCE=1f,2n`` exits non-zero with K below 1 at
every corner).

Fix
---

``xrg2`` is a 12 ohm res_generic_po between the bypass and the gate of M2.
``make gate-route`` applies the study patch (route inductance and M2 gate
resistance at the gate of M2) to a copy of the project and runs the sp bench
on the schematic at the four corners, with 1 fF, 50, 100 and 150 pH of route
and at every RFGND return and supply bond of the rows. It fails when any run
or stability row fails. Its last run gave these least values with the nominal bench.

==========  ========================  ==========================
Corner      k_min, 0.1 to 20 GHz      k_min_60ghz, 20 to 60 GHz
            (1 fF / 150 pH)           (1 fF / 150 pH)
==========  ========================  ==========================
tt          3.80 / 3.81               1.188 / 1.280
ss_hot      4.19 / 4.21               1.202 / 1.281
ss_cold     4.25 / 4.27               1.198 / 1.281
ff_cold     3.37 / 3.38               1.177 / 1.279
==========  ========================  ==========================

Over every return and bond of the rows, the least K is 2.26 (ff_cold, 150 pH,
1 nH of VDD bond and 0.3 nH of VSS bond) and the least K from 20 to 60 GHz is
1.08. No stability row failed. The target fails only on the stability rows,
because on the schematic, which lacks the capacitance that extraction adds at
G1, the match rows need not hold. The layout script prints the drawn route
length, 110.6 um against its limit of 150 um (about 150 pH at 1 nH/mm).
