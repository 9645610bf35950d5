Gate resistance of M1
=====================

The gate of M1 is the largest resistance in series with the input after the
loss of Lg, and each ohm there adds to the noise figure almost as an ohm of
Lg does. The core of the third release contacted each finger at one end only,
because the PDK's generator interleaves the gate contacts of a multi-finger
device below its min_allc (0.26 um), and fed the two metal 1 gate bars from
their left end.

Cause
-----

``lna.spice`` carried 6 ohm for that geometry. Counted as the present
estimate is, with the resistance of the poly contacts and of the neck from
each finger to its contact head, the one-end geometry comes to about 8.5 ohm
(6.6 ohm for the fingers and 1.9 ohm for the bars), so the third release's
noise figures were simulated with about 2.5 ohm too little.

Fix
---

A poly strip runs along each end of M1's row, from its first finger to its
last, and joins every finger's bare end to its neighbours' contact heads. The
strips stop short of the end dummy, which is tied wholly to S1, and of Mb.
Each strip carries three rows of poly contacts under its metal 1 gate bar, and
the bars are strapped on metal 3 and 4 and joined at both ends into a ring
that the G1 lead feeds. The estimate in ``lna.spice`` is then
(Re/2 + Rsh·Wf/(12·L))/Nf + Rbars = (58 + 94)/90 + 0.23 = 1.9 ohm, with Rsh
of 48.2 ohm per square, Re of 117 ohm at each finger end (the poly neck, the
strip and three rows of 152 ohm contacts) and the bars from a network solve
of the drawn metal.

The strips, the longer bars and the ring raise the extracted capacitance at
G1 from 51 fF to 101 fF, of which 29 fF is to X and so adds to the feedback
capacitance of M1. The input match was recentred on it (Lg from 8.6 nH to
8 nH, Ls from 0.5 nH to 0.55 nH).

``make study-one_end_gate`` puts the one-end figure of 8.5 ohm and the third
release's Lg and Ls back on the present extracted core. Its noise figure over
the band against the present design's (noise bench, extracted layout):

=======  ==========================  ==========================
Corner   one-end contacts, 8.5 ohm   both ends, 1.9 ohm
=======  ==========================  ==========================
tt       2.40 dB                     1.93 dB
ss_hot   2.94 dB                     2.40 dB
ss_cold  2.02 dB                     1.60 dB
ff_cold  1.83 dB                     1.44 dB
=======  ==========================  ==========================

The present figures come from ``signoff sim signoff/lna.toml noise --corner
CORNER`` on the design as it stood when the study ran, before the decap's
damping and the tank clamp changed. The sign-off figures are in the datasheet.
