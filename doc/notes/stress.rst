Device voltages under a large input
===================================

Every device of the amplifier is a 1.8 V nfet_01v8 or pfet_01v8, and its
largest terminal voltages are held to 2.0 V, the supply's maximum of 1.98 V
and 20 mV for the tone's ripple on a rail. The radio's own transmitter can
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

``python3 -m rfmeasure stress`` takes each device's drain, gate and source as
node vectors, because the extracted core renumbers its devices. It prints the
largest \|VGS\|, \|VGD\| and \|VDS\| of each device over the window, the largest of
each over all devices and the largest of all (``stress_max_v``). It refuses a
window with a step above 5 ps, and a window whose two halves differ on any
peak by more than 10 mV.

==============  ============  ============  ============  =================
Device          Drain         Gate          Source        Printed as
==============  ============  ============  ============  =================
M1              x             g1            s1            m1\_...
M2              d2            g2            x             m2\_...
Mb              mirror        mirror        vss           mb\_...
Sref (pfet)     mirror        enb           iref          sref\_...
Spd             mirror        enb           vss           spd\_...
Sdiv (pfet)     top           enb           vdd           sdiv\_...
inverter pfet   enb           en            vdd           inverter_pfet\_...
inverter nfet   enb           en            vss           inverter_nfet\_...
==============  ============  ============  ============  =================

The rows ``stress_amplifying_v`` and ``stress_power_down_v`` (project's own)
hold ``stress.stress_max_v`` to 2.0 V at every corner with ``enable`` at 1
and at 0.

Convergence
-----------

``make study-stress_half_step`` runs the bench at ff_cold in both states with
the grid at 2.5 ps (largest step 1.3 ps), on the schematic.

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

``signoff sim signoff/lna.toml stress --corner tt,ss_hot,ss_cold,ff_cold
--schematic -j 2`` gives, with a -10 dBm tone on the schematic (the drawn core
is being redrawn, so no extracted figure is recorded yet):

==========  ===========  ======================  ===========  ======================
Corner      Amplifying   Device                  Power-down   Device
            (V)                                  (V)
==========  ===========  ======================  ===========  ======================
tt          1.848        inverter, EN to ENB     1.842        M2, drain to source
ss_hot      1.701        M2, drain to source     1.637        M2, drain to source
ss_cold     1.787        M2, drain to source     1.708        M2, drain to source
ff_cold     2.030        inverter, EN to ENB     2.044        M2, drain to source
==========  ===========  ======================  ===========  ======================

The run takes 38 s for the eight runs on two cores.

Amplifying, the largest voltage at -10 dBm is across the enable inverter at
tt and ff_cold (EN, referred to the board, against ENB, which sits on the
IP's VSS as it moves on its bond) and across M2's drain and source at ss_hot
and ss_cold. In power-down, node X is left without a DC path, and the tank
that parallel-resonates it at the carrier lets the tone through Cgd of M1
swing it by about 0.1 V. M2's drain then sits at VDD while its source swings
below VSS, so M2's VDS reaches the supply plus that swing, 2.044 V at
ff_cold. Both rows are therefore missed at ff_cold on the schematic.

In power-down the tone also pumps node X up through M2, which conducts on
each negative swing of X, and X settles over tens of microseconds. A higher
X lowers M2's VDS, so the figure read 1.5 us into the tone lies above the
settled one. ``make study-stress_long_tone`` reads the bench in power-down after
18.7 us of tone in place of 1.5 us, on the schematic: ``stress_max_v`` falls
from 1.842 to 1.804 V at tt and from 2.044 to 2.019 V at ff_cold, where X was
still rising, so the row is missed at ff_cold either way. The bench keeps the
earlier window, because a burst after a quiet power-down starts with X at
VSS and is read high rather than low.

Absolute maximum input
----------------------

``make absolute-max`` runs the bench in both states at every sign-off corner
on the schematic, with the tone from -30 to +10 dBm in 2 dB steps (168 runs,
17 minutes on two cores), and ``python3 -m rfmeasure.absolute_max`` reports
the level at which ``stress_max_v`` first reaches 2.0 V, interpolated
linearly in dBm between the two levels around it. A state that never
reaches 2.0 V in the sweep, or a run that printed no figure, is reported as
such and given no level.

==========  ================  ==========================================
Corner      State             2.0 V first reached at
==========  ================  ==========================================
tt          amplifying        -7.41 dBm (M2 VDS)
tt          power-down        +0.91 dBm (M1 VGD)
ss_hot      amplifying        -2.90 dBm (M2 VDS)
ss_hot      power-down        +0.99 dBm (M1 VGD)
ss_cold     amplifying        -6.03 dBm (M2 VDS)
ss_cold     power-down        +1.24 dBm (M1 VGD)
ff_cold     amplifying        -17.30 dBm (enable inverter)
ff_cold     power-down        -22.05 dBm (M2 VDS)
==========  ================  ==========================================

At ff_cold the devices that hold the whole supply (the enable inverter, M2
in power-down) start 15 and 12 mV below 2.0 V at -30 dBm, so any ripple of a
few millivolts reaches the limit, and the level there says more about the
20 mV allowance than about the input. In power-down the figure is not
monotonic in the level (at tt, 1.861 V at -12 dBm and 1.805 V at -8 dBm),
because a larger tone pumps node X up further within the 1.5 us before the
window. The levels are therefore those of the first 1.5 us of a burst.
