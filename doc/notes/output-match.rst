Output match
============

The output tank is tuned to resonance at 2.44 GHz, and a 300 ohm poly
resistor across Ld sets the gain and loads the output. Ld is 6 nH and Cout
0.65 pF.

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
series with Ld moves it little, and the 300 ohm (``xrload``) takes the gain to
about 14 dB. The load damps the gate loop of M2 from the drain, so that the
amplifier holds K without the gate bypass too. The noise of the resistor is
referred through the full gain of the amplifier.
