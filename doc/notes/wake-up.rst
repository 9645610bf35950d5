Off current and wake-up
=======================

EN low opens Sref and Sdiv and closes Spd, so the mirror, the gate of M1,
CASB and node X fall to VSS while D2 and IREF sit at VDD. When EN rises the
reference charges the mirror bypass and the gate of M1 follows through Rb
into Cin and Cgs1, which sets the wake-up time.

Bench
-----

``benches/wake.sp`` ramps the supply and the reference in 100 ns with EN held
low. EN rises in 1 ns at 1.2 us, through the bench's 1 kohm, and a -40 dBm
tone at 2.44 GHz (6.325 mV of open-circuit amplitude from 50 ohm) starts at
RFIN at the same time. The run ends at 2.6 us, 1.4 us after EN rises. A PWL
source places a breakpoint every 16 ps from 1.2 us, 25 points a carrier
period. The run stops at 1.205 us to write the supply current and the node
voltages of the off windows to ``off.raw``, then resumes and writes the
output, the source, EN and VDD to ``wake.raw``.

``python3 -m rfmeasure wake`` prints these figures:

========================  =====================================================
Figure                    Meaning
========================  =====================================================
off_current_ua            mean current from the supply, reference branch
                          included, from 1.1 to 1.2 us
off_current_earlier_ua    the same from 1.0 to 1.1 us
v_NAME_off_v              node voltage at 1.2 us, for X, CASB, G1, the mirror,
                          IREF and D2
wake_up_ns                from the 50 % crossing of EN to the time after which
                          the output amplitude stays within 0.5 dB of its
                          final value
wake_up_01_ns             the same within 0.1 dB
========================  =====================================================

The output amplitude is fitted by least squares at 2.44 GHz over consecutive
windows of 4 periods from the crossing of EN, and the time is interpolated
between the centres of the last window outside the limit and the next one.
The final value is the amplitude over the last 97 periods (39.8 ns) of the
run.

Settling
--------

The run is refused when the off current of the two windows differs by more
than 10 nA, 1 % of the 1 uA row. At the sign-off corners the static current
is a few nanoamps, and
its slow tail (CASB discharging its Sdiv leakage through the lower divider
resistor) moves it by a fraction of a nanoamp between windows, which cannot
move the verdict. A part still charging a floating node, such as node X in
weak inversion with 0.4 uA at 1 us, moves by tens of nanoamps between 100 ns
windows and is refused. The run is also refused when any listed node moves by
more than 3 mV between the windows, when EN is not below half of VDD over
them, when the last two 97-period windows of the output differ by more than
0.005 dB, and when the step after EN rises is longer than a twentieth of a
period.

The supply ramp couples D2 into CASB through M2 and the gate bypass, and
CASB then drains through the lower divider resistor with a time constant near
0.45 us. With the off windows at 400 to 600 ns, CASB moved by 4.3 to 6.0 mV
between them on the extracted core, and every corner was refused (``make
signoff`` before the windows moved). The enable inverter of that run was
2 um wide and let ENB lag the ramp, so Sdiv also charged CASB a little. The
inverter's pfet is now 8 um and the windows start at 1 us.

Results
-------

``make signoff`` of this release gives, on the extracted layout:

=========  ===========  ===========  =========  =========  ===========  ==============
Corner     Off, 1.0 to  Off, 1.1 to  V(X)       V(CASB)    wake_up_ns   wake_up_01_ns
           1.1 us (nA)  1.2 us (nA)  (mV)       (mV)
=========  ===========  ===========  =========  =========  ===========  ==============
tt         3.63         3.52         0.00       2.39       483.4        666.0
ss_hot     8.31         8.15         0.00       4.08       634.6        869.7
ss_cold    0.74         0.65         0.00       2.71       629.5        848.6
ff_cold    1.40         1.27         0.00       1.10       346.6        481.4
=========  ===========  ===========  =========  =========  ===========  ==============

G1 and the mirror sit within 6 uV of VSS, and IREF and D2 at VDD, at every
corner. Both rows are met with ss_hot binding, at 8.2 nA against 1 uA and at
635 ns against 1 us.

Convergence
-----------

``make study-wake_half_step`` runs the bench with a breakpoint every 8 ps on
the schematic. At tt it gives 462.35 and 641.50 ns (16 ps: 462.57 and
641.30 ns), and at ss_hot 604.57 and 833.39 ns (16 ps: 604.48 and
832.42 ns), so the times move by less than 1 ns and the 16 ps grid is kept.
The off current does not depend on the grid, which starts after the off
windows. The study ran on the schematic with the off windows at 400 to 600 ns,
before they moved.
