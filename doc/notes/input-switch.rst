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

The first layout drew Sg at 200 um. On the extracted leaves it cost far more
than the schematic had shown, because the drawn switch adds its drain
junctions and the coupling of its source and drain stripes to G1 (the
extracted G1 to S1 capacitance rose from 33 to 54 fF), and the input match
moved off centre. The figures before and after that change are in the table
below. Sg was narrowed to 140 um and the input match recentred on the
extracted leaves, from Lg 8 nH and Ls 0.55 nH to Lg 7 nH and Ls 0.45 nH.
