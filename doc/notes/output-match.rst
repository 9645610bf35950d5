Output match
============

The output tank is tuned to resonance at 2.44 GHz, and a 300 ohm poly
resistor across Ld sets the gain and loads the output. Ld is 6 nH and Cout
0.65 pF. S21 is about 17 dB at tt.

Cause
-----

The first schematic set S21 near 16 dB by tuning the tank below the band (Ld
3.3 nH, Cout 0.72 pF). A transconductance near 0.1 S from the matched input
into a tank at resonance gives more than 20 dB, so the gain was held down by
detuning. That left S21 on the slope of the resonance, where any inductance in
series with Ld moves it, and the output tank had no resistive load. In the
package, with the supply decap in place, that output match passes the S21
shift but gives a least K of 0.86 at tt and 0.73 at ff_cold with 0.1 nH of
RFGND return, 1 nH of VDD bond and 0.3 nH of VSS bond
(``make study-release1_output``, schematic).

Fix
---

At resonance S21 has no first-order dependence on the inductance, so a bond in
series with Ld moves it little, and the 300 ohm (``xrload``) takes the gain to
about 17 dB. The noise of the resistor is referred through the full
gain of the amplifier and adds no visible noise figure.
