Behavioural model
=================

``model/lna.va`` is a two-port Verilog-A model of the amplifier, compiled by
OpenVAF (``make model``). Its input is a series R-L-C whose resistance is
noiseless, as the ωT·Ls term of the degenerated input is. The voltage v on its
capacitor drives an output current g1·v + g3·v³ into a parallel Rp-Lp-Cp tank,
which couples to the output through a series Cs. One white noise current at
the input sets the noise figure. A noise current i at the input node refers to
the source as a voltage i·Rs whatever the input impedance, so
F = 1 + i²·Rs/(4·k·290 K), and the model's noise figure is flat over the band.

Fit
---

The model bench (``python3 -m rfmeasure.model``, bench ``model`` of
``signoff/lna.toml``) fits the parameters at each corner from block runs of
the cells that the sign-off supplies, with the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Deck
     - Circuit
     - Gives
   * - ``model/front.sp``
     - ``lna_front`` into the output match, through a 0 V source at D2
     - input impedance (series R-L-C fitted over the band), the current into
       the match at 2.44 GHz (g1), and the noise figure at 2.44 GHz from .noise
       at the output, which gives the noise current
   * - ``model/front_tran.sp``
     - the same circuit, one power-up and a tone raised in 5 dB steps of
       20 ns from -40 to -5 dBm
     - g3, from the steps within 0.5 dB of the first
   * - ``model/output.sp``
     - the output match alone, driven at D2 by a test current
     - Cs from the divider it forms with the load, then Rp, Lp and Cp
   * - ``model/whole_sp.sp``, ``model/whole_noise.sp``
     - the whole amplifier (``lna``)
     - S21 and S11 over the band and the noise figure, as the reference

g1 is the current into the match over the voltage on the fitted input
capacitor. That voltage is the input voltage of the block times the share
that lies on the capacitor of the fitted R-L-C. Each compression step is read
over 20 whole cycles from 10 ns after the step. The fundamental of the cubic
is g1·v + 3/4·g3·v³, so g3 comes from a straight-line fit of the gain against
v² over the steps within 0.5 dB of the lowest, and no later step is used once
one step lies outside. At least three such steps are needed, or the fit fails.

The model then runs through the same band sweep, .noise and a two-tone
transient (-30 dBm in each of 2.435 and 2.445 GHz, read over 200 ns), and the
bench prints ``s21_error_db``, ``s11_band_error_db`` (the difference of the
worst S11 over the band), ``nf_band_error_db`` (the greatest difference over
the band), ``compression_error_db`` (the greatest difference of gain
compression over the steps within 1 dB, which reach past the steps that g3
was fitted on), ``iip3_dbm``, and each parameter. The parameters and the
compression of transistors and model are written into the run folder
(``parameters.txt``, ``model.spice`` and ``compression.csv``).

Every block deck sits in the bench environment of the other benches: pads,
the RFGND return, the VSS and VDD bonds and the supply decap tied from VDD to
VSS. The decks restate how ``lna`` ties its blocks to the supplies, so a slip
in that tie in ``lna`` is not followed by the model. The planted fault
``tests/faults/decap_to_rfgnd.patch`` returns the decap to RFGND in ``lna``.
The RF current of the load coil then returns through the bond of M1's source,
and the whole amplifier's S21 moves by 1.05 to 1.58 dB from the model's at the
four corners, which fails ``model_s21_error_db`` (``signoff run
signoff/lna.toml``, faults check). The fault moves the transistor reference
only, and every figure of the model stays as it was, which is what a slip
outside the blocks does. That the model is fitted at each corner shows in its
parameters, which differ from corner to corner.

g1 is fitted at 2.44 GHz, so ``model_s21_error_db`` checks the fitted input
and output networks and the way the block decks tie the blocks together, and
not the cubic or the noise. The compression, noise and S11 rows check those.
The model is unilateral. Its S12 is zero, where the transistors give about
-33 dB at 2.44 GHz (``whole_sp.raw`` of the model bench at tt), so K of the model is meaningless, and stability must be
judged on the transistors or on the Touchstone files.

First cut
---------

The first model bench held D2 at VDD through the 0 V source, so the front end
gave its short-circuit current, and the output block was the match loaded by
the front end's drain. At tt it gave S21 within 0.48 dB, but S11 of -13.97 dB
against -20.14 dB for the transistors (``make study-model_shorted_drain``,
extracted core).

Cause
~~~~~

M2 has a low intrinsic gain at L = 0.15 um, so the swing at D2 reaches node X
and, through Cgd of M1, the gate. The input impedance of the whole amplifier
therefore depends on its load. With D2 held still, the input reactance was
about 12 ohm more capacitive across the band than with the match in place
(the study's ``front_ac.raw`` against ``whole_sp.raw``).

Fix
~~~

The front end drives the output match, as in the amplifier, and the output
is the current into the match. The input impedance and g1 then include the
swing at D2, and the output block is the match alone. The model's S22 is
therefore that of the match without the drain of M2, and the datasheet takes
S22 from the transistors.

Results
-------

From ``make signoff`` (extracted core), at tt, ss_hot, ss_cold and ff_cold:
``s21_error_db`` of 0.06, 0.07, 0.07 and 0.06 dB, ``s11_band_error_db`` of
0.37, 0.35, 0.29 and 0.22 dB, ``nf_band_error_db`` of 0.07, 0.08, 0.06 and
0.05 dB, and ``iip3_dbm`` of 0.5, 0.4, 0.0 and -1.0 dBm. At tt the compression
of the model follows that of the transistors within 0.08 dB up to -10 dBm,
where the transistors compress by 0.88 dB. The model bench takes about 90 s a
corner, most of it the compression transient.

The two-tone check of the fitted cubic against the transistors is in the note
on the two-tone run.
