Drawn core
==========

``layout/lna_core.tcl`` draws ``lna_core`` in Magic from the kit's device
generators and writes ``build/layout/lna_core.gds`` (``make layout``). M1 and
Mb share the input row, with a dummy finger at each end of Mb on VSS and one
at the end of M1 wholly on S1. M2 sits directly above M1, one pitch to the
right, so that its sources stand over M1's drains and the X strap between the
rows is short. The Cr units lie in two rows either side of the X and T straps
at the right edge, and the gate bypass, Rdeq and the 12 ohm resistor stand at
the left end of M2's gate bar. The S1, X and D2 straps are metal 2, 1.8 um
wide, for 5 mA at the kit's 2.8 mA/um average current density of metal 2 at
90 C. The script prints the drawn length of the M2 gate route (110.6 um,
against 150 um) and writes no layout when the route is 150 um or longer.
A picture of the core is in ``doc/images/lna_core_layout.png``, written by
``make layout-plot``.

``signoff run signoff/lna_core.toml`` of this release finds no DRC error,
matches LVS with 18 devices and 9 ports, and extracts 1084 fF of wiring
capacitance in 16202 um². The two devices and the port added since the third
release are the power-down switches and ENB: Sref, a pfet in its own n-tap
ring tied to IREF, and Spd beside the mirror, both in the free area between
the M2 gate resistor and the mirror's VSS rail, so that the M2 gate route is
unchanged and nothing new lies near G1. ENB is labelled on metal 2 at the top
edge beside CASB, and IREF moved to metal 3 on the left edge above the M2
gate bypass.

Latch-up spacing
----------------

The first placement had only the substrate ring around the core, and Magic's
full rules flagged LU.2, which wants every n-diffusion within 15 um of a
substrate tap. A strip of substrate taps on VSS now runs between the two
transistor rows.

Finger coupling
---------------

With via 1 along the whole finger, the metal 2 stripes of neighbouring source
and drain fingers ran side by side and raised the drain-source coupling of M1
and M2. Via 1 now sits only on the half of each finger toward its strap. The
extracted netlist (``signoff extract signoff/lna.toml lna_core``) holds 57 fF
from X to S1 and 57 fF from D2 to X.

Input match on the drawn core
-----------------------------

Extraction adds about 50 fF at G1 (the gate bars, the finger ends and their
coupling to S1 and X), 57 fF from X to S1 and from D2 to X, and 14 fF from G1
to X. The input network that was centred on the schematic then misses the
match, as the note on the input match centre describes, and Lg and Ls were
recentred on the extracted core.

Resistance
----------

Extraction gives capacitance only. The resistances that matter are estimated
in ``lna.spice`` from the drawn geometry. The third release contacted each
M1 finger at one end and carried 6 ohm for the gate. Every finger is now
contacted at both ends and the gate bars form a ring, 1.9 ohm (see the note
on the gate resistance of M1). The S1 strap drops into a 30 um wide metal 3 lead along most of its
length, about 0.15 ohm (``rstrap_s1``).

MIM extraction
--------------

The extracted netlist holds 473 fF from T to VSS, 127 fF from the gate bypass
node to VSS and 124 fF from IREF to VSS, 60 to 80 fF for each cap_mim_m3_1
unit on top of the device itself, so about 720 fF of the 1015 fF of wiring
sits on those three nets. This is 5 % of each of those capacitors, which are
bypasses and the tank capacitor, and moves no row.
