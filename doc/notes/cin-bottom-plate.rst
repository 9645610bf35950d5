Cin bottom plate
================

The first release placed Cin at the pad, with its bottom plate on RFIN and an
estimated 100 fF from that plate to VSS. On the bench the pads are loaded to
the board ground and the chip reaches that ground only through its bonds.
With a VDD bond the whole chip floats above about 10 GHz, and the bottom plate
couples RFIN through VSS to the drain capacitance of M2 and so to RFOUT.

Cause
-----

On the extracted core with the first release's input network, K falls to 1.02
at 20 GHz and to 1.001 above it with the package bonds, where the coupling is
nearly lossless (``make study-release1_input``). The estimate itself is
pessimistic, since the kit's metal 3 area and fringe capacitance give about
50 fF for three 29 um units, but any capacitance of that order from the pad to
a floating VSS couples the ports in the same way, so the position of the plate
is the cause.

Fix
---

Cin follows Lg. Its bottom plate is on the node between Lg and Cin, where
8.6 nH of coil stands between it and the pad (about 1 kohm at 20 GHz). The
least K from 0.1 to 20 GHz rose to 1.45 and from 20 to 60 GHz to 1.02 on the
extracted core in the package (``signoff run signoff/lna.toml``).
Above 20 GHz the transistors have little gain left, so K there tends to 1 from
above as the bench's coupling becomes lossless, and it is held only by the
rows.

On that node the plate adds to the gate capacitance seen through Cin, and the
RF voltage there is several times the pad voltage, so the match is far more
sensitive to it than at the pad. The estimate is therefore taken from the kit's
metal 3 to substrate capacitance (12.37 aF/um² and 40.99 aF/um), 46 fF for the
three units, and 50 fF with the route from Lg, and the match is centred on
it. The rows s11_band_cin_bottom_typical_db and s11_band_cin_bottom_db hold
S11 with no bottom plate and with twice the estimate. The estimate is tied
straight to VSS with no substrate resistance, which is the pessimistic case
for stability.

Drawn Cin
---------

Cin is now drawn in ``lna_core``, with its bottom plates on the IN port, so
Magic extracts the bottom plates and their route inside the core, and the
estimate and its two rows are gone. Only the route from Lg to IN stays as an
estimate (``cwire_in``, 10 fF).
