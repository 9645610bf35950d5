Drawn leaves
============

Every on-chip device is drawn in one of four leaf cells, each by its own
Magic script in ``layout/`` on the PDK's device generators, with the shared
procedures in ``layout/procs.tcl``. ``make layout`` writes the GDS and the LEF
abstract of each leaf under ``build/layout/``, and each leaf is judged in a
configuration of its own (``signoff/LEAF.toml``) for DRC, LVS, extraction,
the LEF check and one row of the whole IP with that leaf drawn. The parents
``lna_front``, ``lna_output`` and ``lna`` stay SPICE and join the extracted
leaves with the coils and the estimates that a capacitance-only extraction
cannot give.

=================  ========================================================
Leaf               Contents
=================  ========================================================
``lna_core``       M1, M2, Cin, Cr, the mirror with Rb and its bypass, the
                   M2 gate bypass with Rdeq and Rg2, Sref, Spd, Sg with its
                   gate resistor, and the tank clamp
``cascode_bias``   the enable filter and inverter, the ENB and HOLD
                   inverters with their 1 pF holds, Sdiv, Scasb, the
                   divider and the 10.1 pF CASB bypass
``output_match``   Rload and Cout in a substrate ring
``supply_decap``   44 MIM units of 30 um and the 1.3 ohm damping resistor
=================  ========================================================

The sizes, LVS counts and wiring capacitance are those of the sign-off run,
and the datasheet's layout section gives them with the floorplan.

Core
----

M1 and Mb share the input row, with a dummy finger at each end of Mb on VSS
and one at the end of M1 wholly on S1. M2 sits directly above M1, one pitch to
the right, so that its sources stand over M1's drains and the X strap between
the rows is short. The Cr units lie in two rows either side of the X and T
straps at the right edge, and the gate bypass, Rdeq and the 12 ohm resistor
stand at the left end of M2's gate bar. The S1, X and D2 straps are metal 2,
1.8 um wide, for 5 mA at the PDK's 2.8 mA/um average current density of metal
2 at 90 C. The script prints the drawn length of the M2 gate route (110.6 um,
against 150 um) and writes no layout when the route is 150 um or longer.

Cin lies in a band along the bottom edge under M1's gate lead, with its
bottom plates joined to the IN port. Each unit is turned so that its
bottom-plate contact faces down, because joining the top plates on metal 4
across a unit's own contact shorts the plates. Sg stands under the S1 strap
in its own guard ring, with its sources straight up into the strap and its
drains down into the G1 lead, so that the loop from G1 through Sg to S1 is
local. Its drains take the inner stripes, which puts the least junction on
G1. The tank clamp sits above the right end of M2 on its own tap strip, with
a metal 2 riser to the X strap, and its gate runs along the top edge to
HOLD.

Latch-up spacing
----------------

The first placement had only the substrate ring around the core, and Magic's
full rules flagged LU.2, which wants every n-diffusion within 15 um of a
substrate tap. A strip of substrate taps on VSS runs between the two
transistor rows. The hold inverter's nfet in the bias leaf needed a tap of
its own for the same rule.

Finger coupling
---------------

With via 1 along the whole finger, the metal 2 stripes of neighbouring source
and drain fingers ran side by side and raised the drain-source coupling of M1
and M2. Via 1 now sits only on the half of each finger toward its strap.

Resistance
----------

Extraction gives capacitance only. The resistances that matter are estimated
in ``lna.spice`` from the drawn geometry. Every M1 finger is contacted at both
ends and the gate bars form a ring, 1.9 ohm (see the note on the gate
resistance of M1), placed between Lg and the IN port because Lg, Cin and the
gate carry one series current. The S1 lead runs 25.9 um wide and 55.7 um long
past Sg, about 0.1 ohm of metal 3 at 0.047 ohm/sq, and with the strap it is
0.21 ohm (``rstrap_s1``).

MIM extraction
--------------

Magic extracts the metal 4 of each MIM top plate over the metal 3 bottom
plate as wiring capacitance on top of the device, about 84 aF/um² (Cout's
441 um² gives 37 fF against the 39.6 fF extracted from D2 to RFOUT), so every
drawn MIM reads about 4 % larger in simulation than the PDK's model. Cin
gains 227 fF on 5 pF, the decap about 3.2 pF of its 4.33 pF of wiring, and
the bypasses and Cr their share. None of these moves a row, and the match was
centred with them in place.

Implant overhang
----------------

Magic adds the tap implant 0.125 um outside a drawn substrate ring, so a GDS
bounding box is 0.25 um larger in each direction than the ring. The output
match and the decap draw their rings 0.125 um inside their abstract's box,
so their GDS and LEF agree. The core and the bias leaf keep their rings on
the edge, and their LEF boxes are 0.25 um smaller than their GDS, which the
LEF check accepts.
