Input match centre
==================

The first schematic had Lg of 9 nH and Ls of 0.05 nH. With the rest of the
present design, those values give -7.8 dB of S11 over the band at tt, which
misses s11_band_typical_db (``make study-first_input_match``, schematic).

Cause
-----

The resonance of Lg with the gate capacitance, which includes Cgd of M1 with
its Miller gain through the cascode, sat above the band, and the real part of
the input was low. The 0.2 nH bench return and 0.05 nH of Ls gave less
degeneration than the match needs.

Fix
---

Lg is 10.8 nH and Ls 0.2 nH. S11 then stays below -10 dB over the band at tt
for an RFGND return from 0.1 to 0.3 nH, as the rows s11_band_return_typical_db
and s11_band_return_db hold.
