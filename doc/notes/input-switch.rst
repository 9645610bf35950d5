Input switch
============

In power-down the gate of M1 was held only through Rb (20 kohm), so a tone at
RFIN swung G1 with the input resonance, and a transmitter sharing the antenna
pin could take M1 past 2.0 V from gate to drain. Sg, a switch from G1 to S1
with its gate on ENB, now closes in power-down and holds VGS of M1 near zero.
Its source is S1 rather than VSS, so that the bounce of the RFGND return
moves G1 and S1 together.

Thick oxide
-----------

The loop current of a +5 dBm tone pulls S1 below VSS through Ls and the
return, and G1 further by the drop across Sg, while ENB sits at the supply.
A thin-oxide switch would then hold the supply plus that swing across its own
gate oxide, whatever its width, so Sg is an nfet_g5v0d10v5 at L = 0.5 um and
is held to the 5.0 V of that device in the stress rows. Its gate takes ENB
through 20 kohm (``xrsg``), because a wide gate wired straight to ENB pumps
ENB with the tone and lifts the thin switches on ENB. Sg is off while the
amplifier works, so the negative thermal noise that the PDK gives a fully
on nfet_g5v0d10v5 never enters the noise bench.

Width
-----

The width sets how far G1 still swings in power-down, against the off-state
capacitance that Sg adds at G1 when amplifying. With +5 dBm available at RFIN
in power-down, the peak VGS of M1 on the schematic (``make
study-input_switch_swing`` for 100 and 200 um, and ``signoff sim
signoff/lna.toml stress --corner CORNER --schematic --at enable=0 --at
tone_dbm=5`` for 140 um) is:

=========  ========  ========  ========
Width      tt        ss_hot    ff_cold
=========  ========  ========  ========
100 um     0.37 V    0.55 V    0.25 V
140 um     0.27 V    0.40 V    0.18 V
200 um     0.19 V    0.28 V    0.12 V
=========  ========  ========  ========

At 100 um the peak at ss_hot reaches the threshold region of M1, so M1
conducts on the peaks and drives node X. 140 um keeps the peak more than
0.1 V lower.

The first layout drew Sg at 200 um. On the extracted leaves it missed the noise
budget, because the drawn switch adds its drain
junctions and the coupling of its source and drain stripes to G1, and the
input match moved off centre. The figures before and after that change are in the table
below. The extracted G1 to S1 capacitance rose from 33 to 54 fF against the
fourth release's core (``signoff extract`` of each). Sg was narrowed to 140 um and the input match recentred on the
extracted leaves, from Lg 8 nH and Ls 0.55 nH to Lg 7 nH and Ls 0.45 nH.

At ss_hot, which binds, on the extracted leaves (``make
study-no_input_switch``, ``make study-input_switch_200um`` and ``make
study-release4_input_match``, each a patch on the present design, and
``make signoff`` of this release for the design itself):

=====================================================  ========  ========
Design                                                 S21       NF
=====================================================  ========  ========
no Sg, present match                                   13.41 dB  2.32 dB
Sg of 200 um, present match                            12.58 dB  2.55 dB
Sg of 140 um, match of the fourth release (8, 0.55 nH)  12.17 dB  2.68 dB
Sg of 140 um, present match (7, 0.45 nH), this release 12.84 dB  2.47 dB
=====================================================  ========  ========

At tt the same four give 13.77, 12.99, 12.55 and 13.23 dB of S21 and 1.85,
2.01, 2.14 and 1.96 dB of noise figure. The present match without Sg is
mismatched (S11 of -11.4 dB at ss_hot), because it was centred with Sg in
place, so the first row understates what Sg costs at its own best match.
The budgets of 12.6 dB and 2.50 dB hold with 140 um, and the 200 um switch
misses the noise budget by 0.05 dB at ss_hot.
