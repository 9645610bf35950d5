Behavioural model
=================

``model/lna.va`` is a two-port Verilog-A model of the amplifier, compiled by
OpenVAF (``make model``). Its input is a series R-L-C whose resistance is
noiseless, as the ωT·Ls term of the degenerated input is. The voltage v on its
capacitor drives an output current g1·v + g3·v³ into a parallel Rp-Lp-Cp tank,
which couples to the output through a series Cs. One white noise current at
the input, in parallel with the port, sets the noise figure.

Parameters
----------

Every parameter is given in SI units, and the ``desc`` of each parameter in
``model/lna.va`` states its unit.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Parameter
     - Meaning
     - Unit
   * - ``rin``
     - input resistance, noiseless
     - ohm
   * - ``lin``
     - input inductance
     - H
   * - ``cin``
     - input capacitance (gate of M1)
     - F
   * - ``g1``
     - linear transconductance from the voltage on cin
     - A/V
   * - ``g3``
     - cubic transconductance from the voltage on cin
     - A/V³
   * - ``rp``
     - output tank resistance
     - ohm
   * - ``lp``
     - output tank inductance
     - H
   * - ``cp``
     - output tank capacitance
     - F
   * - ``cs``
     - output series capacitance
     - F
   * - ``noise_current``
     - noise current density in parallel with the input
     - A/√Hz

The model takes the noise as a current density, so the value that the
datasheet lists in pA/√Hz is typed with its prefix (14 pA/√Hz is
``noise_current=14e-12``). The source is 50 ohm and noiseless in the noise
figure, and the noise current flows from the input node to ground beside it.
The current i therefore refers to the source as a voltage i·Rs whatever the
input impedance, and F = 1 + i²·Rs/(4·k·290 K), flat over the band. Earlier
releases took a power density in A²/Hz under the name ``in2``, and a card of
that form is refused by the card writer.

Model cards
-----------

``make model-cards`` runs the model bench once at each sign-off corner (tt,
ss_hot, ss_cold and ff_cold) and writes ``build/model/cards/CORNER.spice``
with ``python3 -m rfmeasure.card``. The first line of a card names the command
of its run, the run folder and whether ``lna_core`` was the schematic or the
extracted layout. The target uses the extracted core, and ``make model-cards
NETLIST=--schematic`` uses the schematic.

``model/example.sp`` loads ``build/model/lna.osdi`` and the tt card, places
the pads of 150 fF, and prints S21 (``s21_db``) and the noise figure
(``nf_db``) at 2.44 GHz. It is run from the project's root with ``ngspice -b
model/example.sp``. With the cards of ``make model-cards NETLIST=--schematic``
it prints 14.97 dB and 2.08 dB (model, fitted on the schematic).
``tests/test_model_card.py`` runs the deck on a card written from known
parameters and holds its noise figure to the closed form above within
0.002 dB and its S21 to the model's equations within 0.01 dB.

Fit
---

The model bench (``python3 -m rfmeasure.model``, bench ``model`` of
``signoff/lna.toml``) fits the parameters at each corner from block runs of
the cells that the sign-off supplies:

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
       20 ns from -40 to -5 dBm, on a breakpoint grid of 5 ps
     - g3, from the steps within 0.5 dB of the first, and the input 1 dB
       compression point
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

The input 1 dB compression point (``p1db_dbm``) is the available power at
which the transistors' gain has first fallen 1 dB below that of the -40 dBm
step. It is interpolated between the two steps around the crossing, linearly
in gain ratio against power in watts, which is exact for a cubic. A sweep that
never falls by 1 dB has no compression point, and the bench fails rather than
print one. The stretch row ``p1db_dbm`` records it at every corner.

The model then runs through the same band sweep, .noise and a two-tone
transient (-30 dBm in each of 2.435 and 2.445 GHz, read over 200 ns), and the
bench prints ``s21_error_db``, ``s11_band_error_db`` (the difference of the
worst S11 over the band), ``nf_band_error_db`` (the greatest difference over
the band), ``compression_error_db`` (the greatest difference of gain
compression over the steps within 1 dB, which reach past the steps that g3
was fitted on), ``iip3_dbm``, ``p1db_dbm``,
``compression_at_minus_10_dbm_db`` (the transistors' gain change at the
-10 dBm step), and each parameter. The parameters and the compression of
transistors and model are written into the run folder (``parameters.txt``,
``model.spice`` and ``compression.csv``).

Every block deck sits in the bench environment of the other benches: pads,
the RFGND return, the VSS and VDD bonds, the supply decap tied from VDD to
VSS, the reference and the enable held high. The decks restate how ``lna``
ties its blocks to the supplies, so a slip in that tie in ``lna`` is not
followed by the model. The planted fault ``tests/faults/decap_to_rfgnd.patch``
returns the decap to RFGND in ``lna``. The RF current of the load coil then
returns through the bond of M1's source, and the whole amplifier's S21 moves
by 1.05 to 1.58 dB from the model's at the four corners (release 3, extracted
layout), which fails ``model_s21_error_db``. The fault moves the transistor
reference only, which is what a slip outside the blocks does.

g1 is fitted at 2.44 GHz, so ``model_s21_error_db`` checks the fitted input
and output networks and the way the block decks tie the blocks together, and
not the cubic or the noise. The compression, noise and S11 rows check those.
The model is unilateral. Its S12 is zero, where the transistors give about
-33 dB at 2.44 GHz, so K of the model is meaningless, and stability must be
judged on the transistors or on the Touchstone files.

Time step of the compression sweep
----------------------------------

Large-signal figures depend on the time step, so the compression sweep was
run on its breakpoint grid and on twice, half and a quarter of it (schematic,
gain change at the -10 dBm step, P1dB and the model's IIP3):

.. list-table::
   :header-rows: 1
   :widths: 12 36 13 13 13 13

   * - Grid
     - Command
     - tt -10 dBm (dB)
     - tt P1dB (dBm)
     - tt IIP3 (dBm)
     - ff_cold P1dB (dBm)
   * - 10 ps
     - ``make study-model_step_10ps``
     - -0.864
     - -9.35
     - 0.21
     - -10.71
   * - 5 ps
     - ``make model-cards NETLIST=--schematic``
     - -0.856
     - -9.32
     - 0.31
     - -10.68
   * - 2.5 ps
     - ``make study-model_step_2p5ps``
     - -0.846
     - -9.28
     - 0.37
     - -10.63
   * - 1.25 ps
     - ``make study-model_step_1p25ps``
     - -0.850
     - -9.29
     - 0.29
     -

Each halving moves the gain change at -10 dBm by about 0.01 dB (0.013 dB at
ff_cold from 5 to 2.5 ps) and P1dB by 0.05 dB or less, so the compression
figures have converged at 10 ps already. The IIP3 of the fitted cubic rests on
the small compression of the steps up to -15 dBm and moves more. The 10 ps
grid reads it 0.1 dB lower at tt than every finer grid, while the 5, 2.5 and
1.25 ps grids scatter within 0.08 dB without a trend. The deck therefore uses
5 ps, which doubles the time of the compression transient.

First cut
---------

The first model bench held D2 at VDD through the 0 V source, so the front end
gave its short-circuit current, and the output block was the match loaded by
the front end's drain. At tt it gave S21 within 0.48 dB, but S11 of -13.97 dB
against -20.14 dB for the transistors (``make study-model_shorted_drain``,
release 3, extracted layout).

Cause
~~~~~

M2 has a low intrinsic gain at L = 0.15 um, so the swing at D2 reaches node X
and, through Cgd of M1, the gate. The input impedance of the whole amplifier
therefore depends on its load. With D2 held still, the input reactance was
about 12 ohm more capacitive across the band than with the match in place.

Fix
~~~

The front end drives the output match, as in the amplifier, and the output
is the current into the match. The input impedance and g1 then include the
swing at D2, and the output block is the match alone. The model's S22 is
therefore that of the match without the drain of M2, and the datasheet takes
S22 from the transistors.

Results
-------

``make model-cards NETLIST=--schematic`` ran the model bench at every corner
on the schematic with the power-down switches in place (model against
schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``s21_error_db`` (dB)
     - 0.04
     - 0.04
     - 0.05
     - 0.04
   * - ``s11_band_error_db`` (dB)
     - 0.06
     - 0.07
     - 0.04
     - 0.04
   * - ``nf_band_error_db`` (dB)
     - 0.002
     - 0.004
     - 0.003
     - 0.002
   * - ``compression_error_db`` (dB)
     - 0.013
     - 0.011
     - 0.145
     - 0.005
   * - ``iip3_dbm`` (dBm, model)
     - 0.31
     - 0.42
     - 0.27
     - -1.41
   * - ``p1db_dbm`` (dBm, schematic)
     - -9.32
     - -9.33
     - -8.87
     - -10.68
   * - ``noise_current_pa_rthz`` (pA/√Hz)
     - 14.0
     - 15.8
     - 12.4
     - 11.9

The transistors' P1dB lies below the -10 dBm of the largest wanted input at
ff_cold only. The model bench takes about 15 s a corner on the schematic.

The two-tone check of the fitted cubic against the transistors is in the note
on the two-tone run.

Compression row
---------------

``model_compression_error_db`` (at most 0.2 dB over the steps within 1 dB)
missed after the output match moved to a lower resistance at D2, and the
attempts on it are recorded here. Every figure below is from the extracted leaves
(``lna_core``, ``cascode_bias``, ``output_match`` and ``supply_decap``) with
the coils as schematics, which ``signoff sim`` reports as "on the schematic"
because ``coil`` has no layout.

Attempt 1, fit below 0.5 dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the present match the transistors compress less and later (P1dB near
-7 dBm at tt), and their compression grows more slowly than a cubic between
-15 and -10 dBm. At ss_cold on the extracted core (``make signoff``,
``compression.csv`` of the model bench) the transistors' gain fell by 0.27 dB
at -15 dBm and 0.53 dB at -10 dBm, where the cubic fitted on the steps below
0.5 dB gave 0.27 and 0.88 dB. ``compression_error_db`` was 0.20 to 0.35 dB
over the corners, and the row was listed in ``signoff/pending``.

The fit was left below 0.5 dB, so that the row compared the model with steps
that it was not fitted on. The transistors' curve bends back toward the
small-signal gain as the rectified current raises the bias of M1, which calls
for a term above the cubic or for a bias that follows the input, and the
model has neither. Verdict: not mended.

Present design, fit unchanged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load coil has since moved into ``lna_output``, every leaf is drawn and
extracted, and the input match is Lg 7 nH and Ls 0.45 nH with Sg on the gate
of M1. With the fit unchanged, ``signoff sim signoff/lna.toml model --corner
CORNER -j 2`` gave:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``compression_error_db`` (dB)
     - 0.209
     - 0.210
     - 0.368
     - 0.237
   * - ``s21_error_db`` (dB)
     - 0.017
     - 0.016
     - 0.019
     - 0.021
   * - ``iip3_dbm`` (dBm, model)
     - 0.67
     - 0.64
     - -0.02
     - -0.64
   * - ``p1db_dbm`` (dBm, transistors)
     - -6.77
     - -7.27
     - -6.79
     - -8.62
   * - transistors at -15 / -10 dBm (dB)
     - -0.24 / -0.57
     - -0.24 / -0.57
     - -0.28 / -0.55
     - -0.32 / -0.83
   * - cubic at -15 / -10 dBm (dB)
     - -0.24 / -0.77
     - -0.24 / -0.78
     - -0.28 / -0.91
     - -0.32 / -1.06

The cubic meets the transistors at -15 dBm, the last step below 0.5 dB, and
every corner's error lies at -10 dBm, where the transistors compress 2.0 to
2.6 times as much as at -15 dBm against the 3.3 times of a cubic. Verdict:
still missed at every corner.

Attempt 2, fit over the steps within 1 dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``rfmeasure.model`` fits g3 over the steps within 1 dB of the lowest, the
range that the model is used and compared over. A single g3 fitted to -15 dBm
alone puts all of the transistors' bend into the error at -10 dBm, while a
least-squares line of gain against v² over the whole range shares it between
the two steps. The row still checks g3, because one parameter cannot follow
an arbitrary curve. A g3 twice the fitted value gives 0.60 to 0.93 dB of
error over the corners.

``signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2``
with ``limit_db=COMPRESSION_COMPARED_DB`` passed to ``fit.fit_cubic`` in
``rfmeasure.model`` gave (the transistors' sweep is unchanged from the run
above):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``compression_error_db`` (dB)
     - 0.061
     - 0.061
     - 0.108
     - 0.067
   * - ``s21_error_db`` (dB)
     - 0.017
     - 0.016
     - 0.019
     - 0.021
   * - ``iip3_dbm`` (dBm, model)
     - 1.97
     - 1.92
     - 2.08
     - 0.37
   * - ``p1db_dbm`` (dBm, transistors)
     - -6.77
     - -7.27
     - -6.79
     - -8.62
   * - ``g3_ms_per_v2`` (mS/V²)
     - -57.5
     - -49.2
     - -56.5
     - -106.2

The worst step is now -15 dBm, where the model compresses 0.06 to 0.11 dB
less than the transistors. The S11 and noise rows are unchanged (worst 0.18 dB
and 0.027 dB). The weaker g3 raises the model's IIP3 by 1.0 to 2.1 dB, which
widens its gap to the transistors' two-tone run (see the note on the two-tone
run). Verdict: the row is met at every corner, but the fit was not kept. The
design review's finding 6 takes g3 only from the steps below 0.5 dB so that
the model's IIP3 stays close to the transistors', and this fit trades that
for the compression row, with the model's IIP3 already 1.1 dB above the
transistors' two-tone figure. The code was returned to the fit below 0.5 dB,
and the row stays listed in ``signoff/pending`` after two recorded attempts.
