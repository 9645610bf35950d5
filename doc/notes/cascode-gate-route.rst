Cascode gate route
==================

The local bypass at the gate of M2 left a loop that no bench could see. The
route from the bypass capacitor to the gate fingers of M2 has some inductance,
and M2 has a distributed gate resistance of about 4.2 ohm, but the schematic
has neither and Magic extracts no inductance.

Cause
-----

A design deck of the schematic, with 100 pH of route and M2's 4.2 ohm added
and nothing else between the bypass and the gate, gave a least K of -0.42 at
tt and -1.37 at ff_cold over 0.1 to 60 GHz. A second 8 ohm resistor restored K to 1.9 at ff_cold for 100 pH,
but the ``make gate-route`` sweep then gave k_min_60ghz of 0.94 at ff_cold with
150 pH of route and a 0.3 nH RFGND return.

Fix
---

``xrg2`` is a 12 ohm res_generic_po between the bypass and the gate of M2.
``make gate-route`` applies the study patch (route inductance and M2 gate
resistance at the gate of M2) to a copy of the project and runs the sp bench
at the four corners, with 1 fF, 50, 100 and 150 pH of route and with the RFGND
return at 0.1, 0.2 and 0.3 nH. Its last run, on the schematic, gave these
least values over the three returns.

==========  ==========================  ==========================
Corner      k_min, 0.1 to 20 GHz        k_min_60ghz, 20 to 60 GHz
            (1 fF / 150 pH of route)    (1 fF / 150 pH of route)
==========  ==========================  ==========================
tt          2.14 / 2.11                 13.5 / 5.23
ss_hot      2.44 / 2.40                 20.4 / 9.98
ss_cold     2.38 / 2.33                 17.0 / 6.98
ff_cold     1.87 / 1.81                 8.07 / 2.39
==========  ==========================  ==========================

No case of the sweep failed. The route must stay under 150 pH when the core
is drawn.
