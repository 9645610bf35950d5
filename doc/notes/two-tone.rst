Two-tone check of the model
===========================

The model's cubic is fitted to single-tone compression, so its third-order
intercept is checked once against the transistors. ``make two-tone`` runs
``benches/two_tone.sp`` at tt on the whole amplifier with the extracted core:
one power-up, then two tones of -30 dBm each at 2.435 and 2.445 GHz from
1.6 us, with a breakpoint every 2 ps from 1.9 us. The IIP3 is read over two
windows of 200 ns (two periods of the spacing), from 2.1 and from 2.3 us, and
the run is refused when they differ by more than 0.25 dB. The post-processing
takes the tone level from the source itself and the IIP3 from the weaker tone
and the stronger third-order product. The target then runs the model bench at
tt, and ``studies/two_tone.py`` passes the model when its IIP3 lies within
1 dB of the transistors'. The target exits non-zero on a miss.

Result
------

``make two-tone`` gives -0.77 dBm for the transistors (-0.76 dBm over the
earlier window) and +0.47 dBm for the model, so the model is 1.24 dB high and
the check misses its 1 dB. The same transistor run at -25 dBm a tone gives -0.50 dBm
(``signoff sim studies/two_tone.toml two_tone --corner tt --at
tone_dbm=-25``), so the transistors' figure moves by less than 0.3 dB with the
tone level, and the products lie well above the numerical floor of the run.

Windows read sooner after the tones start, before the bias has followed
them, or straight after coarse time steps, moved by more than the window check
allows, so the windows start 500 ns after the tones and 200 ns after the fine
time steps.

The fit itself follows the single-tone compression of the transistors within
0.08 dB up to -10 dBm at tt (``compression.csv`` of the model bench), so the
transistors make more third-order product in a two-tone run than their
single-tone compression predicts for a memoryless cubic. The cause has not
been established. Two tones 10 MHz apart beat at 10 MHz in the bias and supply
networks, where a single tone has only DC, and a memoryless model cannot
follow that. Longer compression steps would not close the gap: the gain of
each step recovers slowly as the rectified drain current settles, so a
settled sweep compresses less and would put the model's IIP3 higher still.

The stretch row ``iip3_dbm`` (at least -12 dBm) is met by the model with
11 dB to spare, and the transistors' own figure is 1.2 dB lower, so the row
holds either way. The miss stays listed in ``signoff/pending``.
