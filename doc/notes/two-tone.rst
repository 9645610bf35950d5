Two-tone check of the model
===========================

The model's cubic is fitted to single-tone compression, so its third-order
intercept is checked once against the transistors. ``make two-tone`` runs
``benches/two_tone.sp`` at tt on the whole amplifier: one power-up, then two
tones of -30 dBm each at 2.435 and 2.445 GHz from 1.6 us, with a breakpoint
every 2 ps from 1.9 us. The IIP3 is read over two windows of 200 ns (two
periods of the spacing), from 2.1 and from 2.3 us, and the run is refused when
they differ by more than 0.25 dB. The post-processing takes the tone level
from the source itself and the IIP3 from the weaker tone and the stronger
third-order product. The target then runs the model bench at tt, and
``studies/two_tone.py`` passes the model when its IIP3 lies within 1 dB of the
transistors'. The target exits non-zero on a miss. It uses the extracted core,
and ``make two-tone NETLIST=--schematic`` uses the schematic.

Windows read sooner after the tones start, before the bias has followed
them, or straight after coarse time steps, moved by more than the window check
allows, so the windows start 500 ns after the tones and 200 ns after the fine
time steps.

Result
------

At release 3 the check gave -0.77 dBm for the transistors and +0.47 dBm for
the model on the extracted core, a miss by 1.24 dB. With the power-down
switches in the schematic and the compression sweep on its 5 ps grid, ``make
two-tone NETLIST=--schematic`` gives -0.73 dBm for the transistors and
+0.31 dBm for the model, so the model is 1.05 dB high and the check still
misses. On the 10 ps grid of the previous sweep the model read 0.21 dBm
(``make study-model_step_10ps``) and the check passed by 0.06 dB, which the
converged sweep does not confirm.

After the output match moved to a lower resistance at D2 and the tank clamp
and the enable filter were added, ``make two-tone NETLIST=--schematic`` gives
-0.37 dBm for the transistors (-0.36 dBm over the earlier window) and
+0.76 dBm for the model, 1.13 dB apart. The target stopped before its
comparison in that run, because the model bench missed its own compression
row (see the note on the behavioural model), so the difference is taken from
the two figures that the run printed. The attempts below were run before that
change.

The stretch row ``iip3_dbm`` (at least -12 dBm) is met by the model with
10.6 dB or more to spare at every corner (schematic), and the transistors' own
figure at tt is 1 dB lower, so the row holds either way. The miss stays listed
in ``signoff/pending``.

Attempts
--------

Every run below is at tt on the schematic. Each two-tone study applies its
patch from ``studies/`` to a copy of the project, runs the transistors'
two-tone bench and the model bench on that copy, so that the model is fitted
on the same circuit, and compares the two as ``make two-tone`` does.

.. list-table::
   :header-rows: 1
   :widths: 34 30 12 12 12

   * - Command
     - Variant
     - Transistors (dBm)
     - Model (dBm)
     - Difference (dB)
   * - ``make two-tone NETLIST=--schematic``
     - as the check
     - -0.73
     - 0.31
     - 1.05
   * - ``make study-two_tone_1ps``
     - both runs on half the time step
     - -0.69
     - 0.31
     - 1.00
   * - ``make study-two_tone_reltol``
     - relative tolerance of 1e-5
     - -0.68
     - 0.31
     - 0.99
   * - ``make study-two_tone_2mhz``
     - tones 2 MHz apart
     - -0.70
     - 0.32
     - 1.02
   * - ``make study-two_tone_40mhz``
     - tones 40 MHz apart
     - -0.74
     - 0.28
     - 1.02
   * - ``make study-two_tone_ideal_supply``
     - no supply bonds, ideal reference
     - -0.27
     - 0.71
     - 0.98
   * - ``make study-two_tone_bias_held``
     - as above, mirror and cascode bias held
     - -0.37
     - 0.62
     - 0.99
   * - ``make study-two_tone_gate_held``
     - as above, gate of M1 held below RF
     - -0.25
     - 0.43
     - 0.68

The transistors' IIP3 at other tone levels was read with ``make
study-two_tone_levels`` and, with the tolerance of 1e-5, ``make
study-two_tone_reltol_levels``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Tolerance
     - -35 dBm a tone
     - -30 dBm a tone
     - -25 dBm a tone
   * - 1e-3 (ngspice's default)
     - 0.44
     - -0.73
     - -0.43
   * - 1e-5
     - 0.49
     - -0.68
     - -0.36

Numerics
~~~~~~~~

The compression sweep at a converged step (see the note on the behavioural
model) raises the model's IIP3 by 0.1 dB, which widens the gap. The
transistors' run on half its time step, or with a tolerance a hundred times
tighter, moves by 0.05 dB or less, and the model's two-tone run agrees with
the closed-form IIP3 of its cubic within 0.03 dB. The miss is therefore not
numerical.

Memory at the beat frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tones 10 MHz apart beat at 10 MHz in the bias and supply networks, where a
single tone has only DC, and a memoryless model cannot follow that. Over
spacings from 2 to 40 MHz the transistors' IIP3 stays within 0.04 dB, so no
network has a corner in that range that changes the products. The model's
figure moves by 0.04 dB or less with the spacing.

Supply and bias
~~~~~~~~~~~~~~~

An ideal supply and reference raise both figures by about 0.4 dB, because the
VSS bond carries RF return current and its removal raises g1 from 38.1 to
40.8 mS, and leave the gap at 0.98 dB. Holding the mirror node and the
cascode gate bias by ideal sources at their DC voltages leaves it at 0.99 dB.
Holding the gate of M1 below RF as well, by an ideal 1 uH from the held mirror
node beside Rb, closes the gap to 0.68 dB. Rb (20 kohm) and the capacitance
at the gate (Cin and Cgs, about 5.5 pF) form a corner near 1.4 MHz, so at
every spacing tried the gate's bias follows the envelope through that
capacitance. Each compression step is read 10 to 18 ns after the level
changes, when the same charge has moved only in phase with the envelope, so
the sweep sees the gate's part of the nonlinearity differently from the two
tones. This accounts for about 0.3 dB of the gap.

Tone level
~~~~~~~~~~

The transistors' IIP3 is not constant over the tone level: +0.49, -0.68 and
-0.36 dBm at -35, -30 and -25 dBm a tone, with the tight tolerance. Their
third-order products therefore do not grow as the cube of the tones near the
check's level, while the single-tone compression follows the fitted cubic
within 0.013 dB up to -10 dBm (``compression_error_db``). At -35 dBm a tone the model's +0.31 dBm lies
0.18 dB below the transistors. A memoryless cubic can match the transistors'
intercept at one tone level only, and a cubic fitted to the products at
-30 dBm would compress by about 1.1 dB at -10 dBm, where the transistors
compress by 0.86 dB, which breaks ``model_compression_error_db`` (0.2 dB).

The cause of the remaining 0.7 dB has not been established, and the fit was
left as it is. The best figure of the check is a miss by 0.99 to 1.05 dB at
-30 dBm a tone, the lower figure from the run with the tight tolerance.
