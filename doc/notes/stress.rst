Device voltages under a large input
===================================

Every device of the amplifier but one is a 1.8 V nfet_01v8 or pfet_01v8, and
its voltages from gate to source, drain and body and from drain to source are
held to 2.0 V, the supply's maximum of 1.98 V and 20 mV for the tone's ripple
on a rail. Drain to body and source to body are not read. The input switch Sg
is a
thick-oxide nfet_g5v0d10v5 and is held to its own 5.0 V. The radio's own transmitter can
share the antenna pin while the IP is powered down, so the limit applies in
both states.

Bench
-----

``benches/stress.sp`` ramps the supply and the reference in 100 ns, with EN
following the supply (``.param enable=1``) or held low from the start
(``enable=0``). A tone of ``tone_dbm`` (-10 dBm by default) at 2.44 GHz, from
50 ohm at RFIN, starts at 1.3 us, ten time constants of Rb into Cin and Cgs1
after the reference has settled. The window that is read holds 48 periods
from 2.8 us, after the gate of M1 has followed the tone's rectified current
through Rb for ten time constants. A PWL source places a breakpoint every 5 ps
from 2.79 us, so that the largest step in the window is 2.7 ps.

``python3 -m rfmeasure stress`` reads the devices from ``benches/devices.txt``,
one line a device with its oxide and the node vectors of its drain, gate,
source and body, because the extracted leaves renumber their devices. The list
holds every MOS of the cells, and ``tests/test_stress_devices.py`` resolves
each MOS instance of the cells through the hierarchy to the nets that the
list must name, so a device added to a cell and left out of the list, or
listed on the wrong net, fails the tests. The measurement prints the largest
\|VGS\|, \|VGD\|, \|VDS\| and \|VGB\| of each device over the window, the largest
of each over the thin-oxide devices, their largest of all
(``stress_max_v``) and the largest of the thick-oxide devices
(``thick_stress_max_v``). Gate to body counts because a switch whose gate sits
at the supply over a body at VSS holds it across its oxide even when its
channel follows the tone. It refuses a window with a step above 5 ps, and a
window whose two halves differ on any peak by more than 10 mV. The edges,
transmit and ramp benches use the same list and measurement.

The rows ``stress_amplifying_v`` and ``stress_power_down_v`` (project's own)
hold ``stress.stress_max_v`` to 2.0 V at every corner with ``enable`` at 1
and at 0.

Convergence
-----------

``make study-stress_half_step`` runs the bench at ff_cold in both states with
the grid at 2.5 ps (largest step 1.3 ps), on the schematic. It ran on the
first cut, before the tank clamp, the enable filter and the decap change.

==========  =============  ===========  ===========  ==========
State       Figure         5 ps grid    2.5 ps grid  Change
==========  =============  ===========  ===========  ==========
amplifying  stress_max_v   2.0304 V     2.0306 V     0.2 mV
amplifying  m2_vds_v       1.9314 V     1.9363 V     4.9 mV
power-down  stress_max_v   2.0441 V     2.0442 V     0.1 mV
==========  =============  ===========  ===========  ==========

The 5 ps figures come from ``signoff sim signoff/lna.toml stress --corner
ff_cold --schematic -j 2 --at enable=1,0``. Every figure moves by less than
10 mV, so the 5 ps grid is kept.

Results
-------

``make signoff`` of this release gives, with a -10 dBm tone on the extracted
layout:

==========  ===========  ======================  ===========  ======================
Corner      Amplifying   Device                  Power-down   Device
            (V)                                  (V)
==========  ===========  ======================  ===========  ======================
tt          1.812        Sdiv, VDD to ENB        1.812        tank clamp, ENB to X
ss_hot      1.632        Sdiv, VDD to ENB        1.637        tank clamp, ENB to X
ss_cold     1.631        Sdiv, VDD to ENB        1.631        tank clamp, ENB to X
ff_cold     1.993        Sdiv, VDD to ENB        1.987        tank clamp, ENB to X
==========  ===========  ======================  ===========  ======================

In both states the largest voltage is the supply itself across a switch, with
the ripple that the tone leaves on it, so ff_cold at 1.98 V binds with 7 to
13 mV to spare. Three changes brought it there from the first cut, which
missed both rows at ff_cold on the schematic (2.030 V amplifying, across the
enable inverter, and 2.044 V in power-down, across M2):

- In power-down node X had no DC path, and its tank, resonant at the carrier,
  let the tone through Cgd of M1 swing it about 0.1 V below VSS while D2 sat
  at VDD, and pumped it up over tens of microseconds. A 40 um nfet now clamps
  X to VSS in power-down (10 um still let it swing 25 mV below VSS on the
  extracted core, 2.007 V).
- EN is referred to the board, so the inverter held the supply plus the
  bounce of the IP's VSS. EN now reaches the inverter through 10 kohm and
  0.5 pF to VSS, and ENB is held by 1 pF to VSS, because the gates of the
  switches coupled X and the rails into it.
- The RF current of Ld through the decap's 3.3 ohm left 26 mV of ripple
  across the rails at ff_cold. The damping is now 1.3 ohm.

Absolute maximum input
----------------------

``make absolute-max`` runs the bench in both states at every sign-off corner
on the schematic, and ``python3 -m rfmeasure.absolute_max`` reports the level
at which ``stress_max_v`` first reaches 2.0 V, interpolated linearly in dBm
between the two levels around it. A state that never reaches 2.0 V in the
sweep, or a run that printed no figure, is reported as such and given no
level. The recorded run raised the tone from -12 to +8 dBm in 2 dB steps
(``make absolute-max ABSOLUTE_MAX_LEVELS=-12,-10,...,8``, 88 runs) on the
present design:

==========  ================  ==========================================
Corner      State             2.0 V first reached at
==========  ================  ==========================================
tt          amplifying        +0.14 dBm
tt          power-down        +4.53 dBm
ss_hot      amplifying        +2.18 dBm
ss_hot      power-down        +4.57 dBm
ss_cold     amplifying        +2.08 dBm
ss_cold     power-down        +4.66 dBm
ff_cold     amplifying        -5.91 dBm
ff_cold     power-down        -1.86 dBm
==========  ================  ==========================================

At ff_cold the switches that hold the whole supply start a few millivolts
below 2.0 V (1.999 V at -6 dBm amplifying and at -2 dBm in power-down), so
the level there is set by the ripple that the tone adds to the rails rather
than by the signal path. The datasheet rounds the ff_cold levels down to
-6 and -2 dBm as the absolute maximum input.
