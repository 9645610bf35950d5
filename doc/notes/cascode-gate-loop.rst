Cascode gate loop at 20 GHz
===========================

The first schematic had only the 10 ohm Rdeq between the 150 pH cascode gate
wiring and the gate of M2, and an output tank with no resistive load. In the
sp bench with ideal supplies, that circuit gives a least Rollett K of 0.54 at
tt and -1.51 at ff_cold over the RFGND returns and Cin bottom plates of the
rows
(``make study-first_gate_loop``, schematic).

Cause
-----

M2 has 315 um of gate at L = 0.15 um, so the 150 pH resonates with its gate
near 20 GHz rather than the 30 GHz first estimated. At that frequency node X
is capacitive, and the gate of a common-gate device with a capacitive source
shows a negative resistance of tens of ohms, which 10 ohm cannot damp.

Fix
---

A 2.5 pF MIM bypass (``xcbyp1``, ``xcbyp2``) holds node ``bypass`` to VSS
inside ``lna_core`` after Rdeq, and a 12 ohm poly resistor (``xrg2``) feeds
the gate ``g2`` from it. The 150 pH and Rdeq are then outside the loop that
the gate sees. The resistive load of the output tank (see the note on the
output match) damps the same loop from the drain side, so the bypass is now
margin. With the bypass and ``xrg2`` removed from the present design, the
least K over the returns and bonds is 2.15 at tt and 2.02 at ff_cold
(``make study-no_gate_bypass``). Both stay in
the core, because the bypass also keeps the route inductance of the note on
the cascode gate route out of the gate loop.
