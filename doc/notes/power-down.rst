Power-down switches
===================

EN low puts the amplifier in power-down. An inverter in ``cascode_bias``
makes ENB, which opens Sref between the IREF port and the mirror, closes Spd
from the mirror node to VSS and opens Sdiv in the upper leg of the cascode
divider. Nothing else in the signal path changes.

==========  =====================  ========================  ===============================
Switch      Device                 In power-down             Cost when amplifying
==========  =====================  ========================  ===============================
Sref        pfet, 10 um, 2 fingers open, IREF rises to the   its on-resistance in series
            well on IREF           source's compliance       with the reference
Spd         nfet, 1 um             closed, mirror and G1 at  a drain junction on the
                                   VSS through Rb            bypassed mirror node
Sdiv        pfet, 20 um, 4 fingers open, CASB and X fall to  about 190 ohm, taken out of the
                                   VSS                       upper divider resistor
inverter    pfet 2 um, nfet 1 um   ENB at VDD                none at DC
==========  =====================  ========================  ===============================

Reference switch
----------------

An nfet with its gate at VDD cannot pass the reference at ss and 1.62 V,
because its source sits at VGS of Mb and its threshold with body effect is
higher than the gate drive left. Sref is therefore a pfet with its gate on
ENB and its n-well on IREF, which gives it no body effect. With the gate at
VSS it drops 0.23 V at tt and 0.32 V at ss_cold, where IREF sits at 1.17 V
and leaves the reference source 0.45 V of its 1.62 V supply (``signoff sim
signoff/lna.toml op --corner ss_cold --schematic``, which prints v_iref,
v_mirror, i_reference_ua and reference_compliance_v). The extracted
core gives the same 0.45 V at ss_cold (``make signoff``). The datasheet asks
the source to hold its current with 0.4 V across it.

The on-resistance of Sref also isolates the mirror bypass from the IREF line
at RF. Before the switch, the bypass sat on IREF, so the 1 pF of the
reference source came between the IP's VSS and the board when that source was
returned to the board supply, and with VSS bonded through 0.3 nH and VDD
through 1 nH K fell to 1.24 at tt and 1.21 at ff_cold (``make
study-reference_line``, schematic, 2.47 and 2.27 with the source returned to
the IP's VDD). With Sref in place the rows with the reference returned to the
board supply hold K of 1.34 or more at every corner on the extracted core
(``make signoff``), above the budget of 1.2.

Divider switch
--------------

Sdiv sits in the upper leg at VDD, so CASB falls to VSS through the lower
resistor in power-down and node X follows it. With the switch in the lower
leg CASB would rise to VDD instead, and node X to about 1.67 V at ff_cold
while G1 sits at VSS, which puts the whole supply and the input tone across
the gate and drain of M1. The switch's on-resistance comes off the upper
resistor (l of 3.4 um in place of 3.8 um), which keeps CASB at 0.94 VDD.

Tank clamp and enable filter
----------------------------

A 40 um nfet clamps node X to VSS in power-down, and EN reaches the inverter
through 10 kohm and 0.5 pF to VSS, with 1 pF holding ENB. Both came from the
stress rows (see the note on device voltages). The clamp holds X at VSS, so
M2 no longer sits above a floating source and leaks with its full width: at
the fast and hot crossings the off current rises from nanoamps to about
0.48 uA at 1.62 V (note on the corner crossings).

Bench reference
---------------

An ideal current source into an open Sref would drive IREF to whatever the
rest of the circuit allows, about 12 V with the 100 kohm from VDD. The
benches' reference is therefore a source that gives up its current as IREF
nears its own supply, as the pmos mirror of a bias generator does, in
``benches/environment.spice``. Its supply is the IP's VDD, or the board supply
ahead of the VDD bond (``reference_return``), and its current is a parameter
(``reference_current``) so that the rows hold at 80 and 120 uA.
