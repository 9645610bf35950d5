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
8 nH of coil stands between it and the pad (about 1 kohm at 20 GHz). The least
K from 0.1 to 20 GHz rose to about 1.4 and from 20 to 60 GHz to about 1.01 on
the extracted core in the package (``signoff run signoff/lna.toml``). The
bottom-plate estimate stays at 100 fF on that node, tied straight to VSS with
no substrate resistance, which is the pessimistic case for stability. Above
20 GHz the transistors have little gain left, so K there tends to 1 from above
as the bench's coupling becomes lossless, and it is held only by the rows.
