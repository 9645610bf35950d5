Input match centre
==================

The first schematic had Lg of 9 nH and Ls of 0.05 nH. A design deck of it in
the sp bench's environment gave -9.6 dB of S11 at 2.400 GHz and -12.7 dB at
2.4835 GHz, so the lower band edge missed s11_band_typical_db.

Cause
-----

The resonance of Lg with the gate capacitance (which includes Cgd of M1 with
its Miller gain through the cascode) sat above the band, and the real part was
low. The 0.2 nH bench return and 0.05 nH of Ls gave less degeneration than the
match needs.

Fix
---

Lg is 10.8 nH and Ls 0.2 nH. A sweep of the RFGND return then put the best
match at the bench's 0.2 nH, with S11 no worse than -15.6 dB at any corner for
a return from 0.1 to 0.3 nH. The noise figure at tt is 2.16 dB with these
values, against 2.11 dB with Lg of 10.5 nH and Ls of 0.1 nH, which matched less
well.
