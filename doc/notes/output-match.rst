Output match
============

The output tank is tuned to resonance at 2.44 GHz, and a 240 ohm poly
resistor across Ld sets the gain and loads the output. Ld is 5.2 nH and Cout
0.88 pF.

Cause
-----

The first schematic set S21 near 16 dB by tuning the tank below the band (Ld
3.3 nH, Cout 0.72 pF). A transconductance near 0.1 S from the matched input
into a tank at resonance is estimated by hand at more than 20 dB, so the gain
was held down by detuning. That left S21 on the slope of the resonance, where
any inductance in series with Ld moves it, and the output tank had no
resistive load, so the cascode gate loop was damped only at the gate (see the
note on the cascode gate loop). In the present design that output match moves
S21 by up to 0.78 dB with the VDD bond and misses s11_band_typical_db and the
S11 rows of the returns and bonds, down to -7.2 dB at tt (``make study-
release1_output``, schematic).

Fix
---

At resonance S21 has no first-order dependence on the inductance, so a bond in
series with Ld moves it little, and the de-Q resistor (``xrload``) takes the gain to
about 13.5 dB. The load damps the gate loop of M2 from the drain, so that the
amplifier holds K without the gate bypass too. The noise of the resistor is
referred through the full gain of the amplifier.

S22 and the swing at D2
-----------------------

The third release's match (Ld 6 nH, 300 ohm, Cout 0.65 pF) left S22 at
-9.7 dB at ff_cold against -15.4 dB at tt (``make study-release3_output``,
schematic). At ff_cold the low-resistance corner lowers the resistance at D2
while the low-capacitance corner raises the Q of Cout, so the resistance that
Cout transforms to 50 ohm and the one it is offered move apart. A larger
de-Q resistor centres ff_cold but raises the gain and the swing at D2, and
with 480 ohm M2 held more than 2.0 V from drain to source at ff_cold with a
-10 dBm input. The match was therefore moved the other way, to a lower
resistance at D2 (240 ohm) transformed by a larger Cout (0.88 pF, a lower Q)
and resonated by a smaller Ld (5.2 nH). That holds S22 at -12.5 dB or better
at every corner on the extracted core, lowers S21 by about 1 dB to 13 to
14 dB, and keeps the swing at D2 inside the stress rows (see the note on
device voltages).
