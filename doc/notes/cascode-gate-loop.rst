Cascode gate loop at 20 GHz
===========================

The first schematic had only the 10 ohm Rdeq between the 150 pH cascode gate
wiring and the gate of M2. A design deck of it in the sp bench's environment
gave a least Rollett K of 0.73 at 20 GHz at tt, which fails rollett_k.

Cause
-----

M2 is 90 fingers of 3.5 um at L = 0.15 um, and its gate capacitance simulates
at about 0.38 pF (0.135 pF of it to the drain), not the 0.22 pF of the plan.
The 150 pH therefore resonates with the gate near 20 GHz instead of 30 GHz. At
that frequency node X is capacitive, and the gate of a common-gate device with
a capacitive source shows tens of ohms of negative resistance, which 10 ohm
cannot damp. With the 150 pH shorted in the same bench, K stayed above 1.7.

Fix
---

A 2.5 pF MIM capacitor (``xcg2``) holds the gate of M2 to VSS inside
``lna_core``, after Rdeq. The 150 pH and Rdeq are then outside the loop that
the gate sees. A 0.2 pF capacitor already restored K to 1.8, and 2.5 pF was
chosen for margin. With the final core the sp bench gives a least K of 2.51
from 0.1 to 20 GHz and 15.5 from 20 to 60 GHz at tt. The capacitor is part of
the drawn core.

The inductance of the route from this capacitor to the gate fingers of M2 is
not modelled, and extraction will not give it. A 12 ohm poly resistor
(``xrg2``) between the capacitor and the gate damps that route. The note on the
cascode gate route gives the sweep that sized it.
