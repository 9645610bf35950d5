Output match gain
=================

With Ld of 5.5 nH resonating node D2 and a 0.65 pF series Cout, as the plan's
250 ohm transformation suggests, a design deck of the schematic in the sp
bench's environment gave 22.5 dB of S21 at tt.

Cause
-----

The gain estimate of the plan is low. A matched input gives a transconductance
near ωT/(2·ω0·Rs), about 0.1 S, and that current into 250 ohm transformed
losslessly to 50 ohm is close to 27 dB before coil losses. The 16 dB target
cannot come from the transformation ratio alone.

Fix
---

Ld is 3.3 nH and Cout 0.72 pF, so the output tank is tuned a little below the
band and presents a lower, partly reactive load at D2. S21 is 16.1 dB at tt and
lies between 15.9 and 16.6 dB at the four corners. S22 is poor (about -2 dB),
which no row of the specification bounds.
