Design review
=============

The architecture and its first estimates were reviewed before design work by
reviewers who had only the requirements and the architecture (rows 1 to 9).
A second review added the RFGND case (C1). Simulation of the first schematic
changed the design in three places (S1 to S3), and those changes had the same
kind of review (R1 to R3). The first release was then run in conditions that
its benches left out, and the layout of the core was reviewed before it was
drawn (P1 to P4 and L1 to L5). Simulation in the package and of the drawn
core then changed the output match and the input network (S4 to S6), and
those changes had the same kind of review, by a reviewer who had only the
requirements and the design (V1 and V2). The model of the third release
changed the model bench and the replica devices (M1 to M3), and the model
had the same kind of review (V3 to V9). The third release was then run as
the engineer who integrates it would run it (I1 to I9), and the plan of the
power-down mode had its own review on the schematic (D1 to D4). Building the
power-down mode and the lower gate resistance changed the design in four
more places (S7 to S10). The fourth release was run in an integrator's hands
on the extracted core (E1 to E5), and the plan of the fifth release, which
draws every on-chip device and holds the input in power-down, had its own
review on the schematic (T1 to T6). Building it changed the design in three
more places (S11 to S13), and two statements of its datasheet were narrowed
(F1). Each finding names the test or run that covers it. Figures come from the extracted core in
``signoff run signoff/lna.toml`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The reference delivers 112 uA, not 100 uA, so a 1:50 mirror gave 5.6 mA
       and 10.4 mW. With 7 % mirror sigma and V(X) 0.15 V above VGS(Mb), a hand
       calculation put the worst of 16 samples at 12.1 to 12.8 mW. Writing M1
       or Mb as m copies would double the spread.
     - high
     - Ratio 1:45 from the current that reaches Mb. M1 and Mb are each one
       instance with nf. V(X) is within 50 mV of VGS(Mb) at tt (0.811 V against
       0.796 V, op bench).
     - power_mismatch_mw, 16 samples at tt (worst 9.19 mW). The power bench
       prints i_m1_ma and v_x. test_mirror_ratio.
   * - 2
     - The gain budget was about 10 dB below what the input match gives, so the
       first planted fault (divider tapped low) moved S21 by only 2 to 4 dB by
       hand calculation and passed s21_db.
     - high
     - S21 is set near 14 dB by the output tank and its de-Q resistor (see S4).
       The planted fault exchanges the two divider resistors, which cuts off
       the cascode.
     - The fault entry on spec:s21_db, caught. headroom_m1_v at every corner.
   * - 3
     - The specification asks for two planted circuit faults, one of which
       moves a figure of the model. The first estimates had one.
     - medium
     - A second circuit fault, which the model's block simulations cannot
       follow: the supply decap returned to RFGND in ``lna``, where the block
       decks tie it to VSS.
     - The fault entry on spec:model_s21_error_db, caught at every corner (1.05
       to 1.58 dB).
   * - 4
     - The cascode gate loop (150 pH, Rdeq, gate of M2) rings above the 20 GHz
       of the K sweep, and a 10 ps step cannot resolve it.
     - medium
     - The sp bench sweeps to 60 GHz, and the tran bench's idle window has a
       breakpoint every 2 ps. Simulation placed the loop lower (S1).
     - k_min_60ghz and delta_max_60ghz at every corner (least K 1.03), and
       their package rows (least 1.02). idle_output_mv at every corner.
   * - 5
     - M1's gate settles through Rb into Cin and Cgs1 with a time constant of
       110 ns, so a power window at 300 to 400 ns reads the current 29 % low.
     - medium
     - The windows start at 1.6 us, ten time constants after the reference
       settles even with high poly resistance. rfmeasure refuses a power
       waveform whose last two 100 ns averages differ by more than 0.2 %.
     - test_power (an unsettled waveform fails). The power bench at tt.
   * - 6
     - A cubic fitted over -40 to -5 dBm, deep into compression, overstates
       IIP3 by 6 to 8 dB.
     - medium
     - g1 from the small-signal gain and g3 only from points with less than 0.5
       dB of compression.
     - test_fit (a known cubic within 1 %, points past 0.5 dB left out, too few
       clean points fail, garbled input fails). ``make two-tone`` at tt: the
       model's IIP3 is 1.24 dB above the transistors', a miss of the 1 dB
       check that signoff/pending lists (M3).
   * - 7
     - A compression sweep of 36 separate transients on the extracted core
       would take 30 to 60 minutes of CI.
     - medium
     - One transient a corner, one power-up and eight steps of 20 ns. Faults aim
       at short benches, and the model fault reruns only the model bench.
     - The model bench takes about 90 s a corner on the extracted core.
   * - 8
     - Re(Zin) was written as ωT·(Ls + 0.2 nH) alone, which ignores the loss of
       Lg and the gate resistance.
     - low
     - Formula corrected. Simulation of the drawn core then set Ls at 0.5 nH
       (see S6).
     - s11_band_typical_db and s11_band_db at every corner.
   * - 9
     - The expected benefit of the tank ignored the output resistance of M1,
       which loads node X more than the tank does.
     - low
     - Expectation restated as below 0.1 dB and measured.
     - nf_without_tank_db beside nf_band_db. The tank gains 0.03 to 0.13 dB
       (0.07 dB at tt).
   * - C1
     - Ls is small, so the RFGND return supplies much of the degeneration, but
       the ports did not say what return the match needs. One ordinary 1 nH
       bond wire gives 10.96 dB of S21 and -10.4 dB of S11 at tt on the drawn
       core (sp with return_inductance=1n), with no margin.
     - high
     - The ports table requires a return of 0.2 nH, from 0.1 to 0.3 nH.
     - The project's rows s21_return_db, s11_band_return_typical_db,
       s11_band_return_db, nf_band_return_db, rollett_k_return and
       rollett_delta_return at 0.1 and 0.3 nH at every corner.
   * - S1
     - Simulation of the first schematic. The gate of M2 resonates with the 150
       pH near 20 GHz, where the common-gate device shows negative resistance.
       With the first output match and no gate bypass, K is 0.54 at tt and
       -1.51 at ff_cold (``make study-first_gate_loop``, schematic).
     - high
     - A 2.5 pF MIM bypass holds the node ``bypass`` to VSS inside lna_core,
       after Rdeq, and 12 ohm feeds the gate from it (R1).
     - rollett_k and k_min_60ghz at every corner. ``make study-no_gate_bypass``
       (least K 2.02 without the bypass in the present design).
   * - S2
     - Simulation of the first schematic. VGS is about 0.80 V at this current
       density, and M2 needs 0.88 V with body effect, so CASB at 0.70 VDD puts
       V(X) at 0.45 V at tt (``make study-divider_070``).
     - medium
     - The divider sets CASB at about 0.94 VDD.
     - headroom_m1_v, headroom_m2_v, headroom_mb_v at every corner (least 0.515
       V). v_x at tt.
   * - S3
     - Simulation of the first schematic. A 250 ohm transformation at D2 is
       estimated by hand at more than 20 dB of S21, because a matched input
       gives about 0.1 S.
     - low
     - The first release detuned the output tank. That was replaced by S4.
     - s21_db at every corner.
   * - R1
     - The route from the gate bypass to the fingers of M2 has inductance that
       extraction does not give, and without a resistor it forms a second gate
       loop.
     - high
     - A 12 ohm poly resistor between the bypass and the gate of M2. The route
       must stay under 150 um (about 150 pH).
     - ``make gate-route`` on the schematic, 1 fF to 150 pH at every corner,
       return and bond (least K 2.26, least k_min_60ghz 1.08). The layout
       script prints 110.6 um.
   * - R2
     - At ff_cold V(X) is 0.2 V above VGS(Mb), so M1 carries more current than
       at tt and the supply takes 10.9 mW. Sixteen mismatch samples at ff_cold
       span 10.7 to 11.8 mW (``signoff sim signoff/lna.toml power --corner
       ff_cold``), and a wider draw can pass 12 mW.
     - low
     - No change. The specification bounds power at the typical corner, and
       power_mismatch_mw draws its samples at tt because it names no corner.
     - power_corners_mw records the power at every corner (10.9 mW at ff_cold).
       ``make crossings`` records 12.2 mW at ff, high passives, 1.98 V and 85
       C, listed in signoff/pending.
   * - R3
     - Mb is 7 um wide in 2 fingers, on a bin edge of the kit. ngspice without
       hsa compatibility bins by total width, puts Mb in the 5 to 7 um bin, and
       the mirror ratio runs away.
     - medium
     - The sign-off sets hsa compatibility, under which binning follows the
       finger width and M1 and Mb share a bin. The extracted core has one
       device a finger of 3.5 um.
     - test_mirror_ratio holds the ratio at 45 within 3 % at tt, at ff and -40
       C, and at ss and -40 C, and fails without hsa compatibility.
   * - P1
     - The benches tied VSS and VDD to ideal nodes. In the package (VSS 0.1 to
       0.3 nH, VDD up to 1 nH) the present design without its decap gives K of
       -0.89 at tt and S21 moves by up to 2.0 dB with the VDD bond (``make
       study-no_supply_decap``).
     - high
     - ``supply_decap``, 79 pF from VDD to VSS through 3.3 ohm, damped against
       the bond loop, and the output tank at resonance with a resistive load
       (S4). The ports table states both bond ranges.
     - The package rows (S21, S11, NF, K and delta in both ranges) at both ends
       of both ranges at every corner (least K 1.45), and s21_vdd_bond_shift_db
       (at most 0.62 dB). ``make study-undamped_decap`` and ``make study-
       small_decap``.
   * - P2
     - The kit's generators draw MIM units of at most 30 um, res_high_po only
       at its five widths and res_generic_po only with l of 1.65 um or more, so
       several devices of the first release could not be drawn and LVS could
       never match.
     - high
     - Every device of every cell at a drawable size: MIM arrays of 18 to 30 um
       units, Rb and the divider as res_high_po_0p69, Rdeq, the 12 ohm, the
       decap damping and the output load as res_generic_po with l of 1.65 um or
       more.
     - LVS of lna_core (16 devices and 8 ports match).
   * - P3
     - ``make gate-route`` ended a loop piped into tee, so a failed corner
       exited 0.
     - medium
     - The study runner keeps a status for every corner and run, and the target
       fails when any fails.
     - ``make gate-route ROUTE_INDUCTANCE=1f,2n`` exits non-zero (note on the
       cascode gate route).
   * - P4
     - Figures in the documents came from variants of the benches that were not
       in the project, and the documents referred to a plan.
     - low
     - Each variant is a patch in studies/ with a ``make study-*`` target, or
       its figure was dropped. The documents describe the design and its first
       estimates.
     - ``make studies``.
   * - L1
     - Once lna_core has its layout key, extraction renumbers its devices, so
       the sp bench's VDSAT probes fail and void the run.
     - high
     - The headroom rows come from the op bench, which reads VDSAT from
       replicas that the bench declares and biases at the core's node voltages.
       No bench probes a device of the amplifier.
     - Every sp, op and noise row met on the extracted core.
   * - L2
     - A VSS-tied dummy between Mb and M1 on continuous diffusion, or an end
       dummy of M1 with its gate on VSS, is a device that LVS keeps.
     - high
     - The dummy at M1's end is tied wholly to S1. Mb is its own generator
       instance, so the diffusion is broken before its dummies, which are tied
       to VSS.
     - LVS of lna_core.
   * - L3
     - ``make gate-route`` would simulate the extracted core once the layout
       key exists, so its patch to the schematic would not apply.
     - medium
     - The target runs with ``--schematic``, and the layout script prints the
       drawn route length against 150 um and writes no layout past it.
     - ``make gate-route``, and the route length that ``make layout`` prints.
   * - L4
     - The estimated port wire loads stood for routes outside the core, which
       extraction does not see, and removing them all drops wiring that is
       never drawn.
     - medium
     - The share inside the core went with the layout. The routes from the
       core's ports to the coils, Cin and Cout stay as estimates (10 fF at G1,
       X and D2, 5 fF at S1 and T, 3 fF at CASB).
     - The s11 rows on the extracted core.
   * - L5
     - The bottom-plate estimate of Cin sat on RFIN, which was Cin's top plate.
     - low
     - The estimate sits on the node of Cin's bottom plate, which is now the
       node between Lg and Cin (S5).
     - Reading of lna.spice.
   * - S4
     - Simulation of the first release in the package. The detuned output tank
       left S21 on the slope of its resonance, and the tank had no resistive
       load.
     - medium
     - Ld of 6 nH and Cout of 0.65 pF resonate D2 at the carrier, and 300 ohm
       across Ld sets S21 near 14 dB.
     - s21_vdd_bond_shift_db. ``make study-release1_output`` (the first output
       match misses s11_band_return_typical_db).
   * - S5
     - Simulation of the drawn core. With a bonded VDD the chip floats above 10
       GHz, and the Cin bottom plate on the pad coupled the ports through VSS,
       so K fell to 1.02 at 20 GHz (``make study-release1_input``).
     - high
     - Cin follows Lg, so its bottom plate sits behind the coil. The estimate
       stays tied straight to VSS, the pessimistic case.
     - rollett_k_package (least 1.45) and k_min_60ghz_package (least 1.02) on
       the extracted core.
   * - S6
     - Simulation of the drawn core. Extraction adds about 50 fF at G1, so the
       input of the first release gives -9.0 dB of S11 at tt with a 0.1 nH
       return (``make study-release1_input``).
     - medium
     - Lg of 8.6 nH and Ls of 0.5 nH, centred on the extracted core over the
       returns and bonds.
     - s11_band_return_typical_db and s11_band_package_typical_db at tt (worst
       -17.8 dB), and the every-corner S11 rows.
   * - V1
     - The Cin bottom plate now sits where the RF voltage is several times the
       pad voltage, so the match is far more sensitive to it than at the pad,
       and its estimate of 100 fF was about twice what the kit's metal 3
       capacitance to substrate gives for three 29 um units (12.37 aF/um² and
       40.99 aF/um, 46 fF).
     - low
     - The estimate is 50 fF, from the kit's capacitance and the route from Lg,
       and Lg of 8.6 nH centres the match on it.
     - s11_band_cin_bottom_typical_db and s11_band_cin_bottom_db, with no plate
       and with 100 fF at every corner.
   * - V2
     - No pad has an ESD path, and RFIN, the node between Lg and Cin, and RFOUT
       have no DC path on chip. A discharge into RFIN of an unpowered die
       reaches the gate of M1 through Lg and Cin with nothing to clamp it.
     - medium
     - No change in the IP. The ports section of the README requires the pad
       ring to clamp RFIN, RFOUT, IREF and VDD and to define the DC level of
       RFIN and RFOUT, and says that a clamp's capacitance at RFIN adds to the
       bench's 150 fF pad.
     - None in this release. The pad ring is not part of the IP.
   * - M1
     - Simulation of the first model bench. With D2 held at VDD, the front end's
       input reactance is about 12 ohm more capacitive than in the amplifier,
       because the swing at D2 reaches the gate through M2 and Cgd of M1. The
       model's S11 was -13.97 dB against -20.14 dB at tt
       (``make study-model_shorted_drain``).
     - medium
     - The front end drives the output match in its block deck, and the
       current into the match is the output.
     - model_s11_band_error_db at every corner (worst 0.37 dB).
   * - M2
     - The op bench's replicas copied the schematic's nf = 90 instances, but
       the kit scales the corner threshold shift with the instance width, so
       they sat 7 % of that shift away from the extracted fingers at ss and ff.
     - low
     - Each replica is one extracted finger.
     - test_op_replicas. headroom rows and the ft bench's rows at every corner.
   * - M3
     - ``make two-tone`` at tt. The transistors give an IIP3 of -0.77 dBm at
       -30 dBm a tone, and the model fitted to single-tone compression gives
       +0.47 dBm.
     - low
     - None. The fit follows single-tone compression within 0.08 dB up to
       -10 dBm, so a memoryless cubic cannot also follow the two-tone product.
       iip3_dbm holds either way.
     - Listed as two_tone_check in signoff/pending.
   * - V3
     - The pending list still named model_s21_error_db when the model landed,
       so a clean run failed with nothing failing under that row, and while
       the row stood a real miss of the model would have been waived.
     - medium
     - The model's rows left the pending list with the model.
     - ``signoff run signoff/lna.toml`` in CI.
   * - V4
     - g1 is fitted at 2.44 GHz, so model_s21_error_db holds whatever g3, the
       noise, S22 or S12 of the model are. Scaling g3 leaves it unchanged.
     - medium
     - A row of the project's own compares the model's gain compression with
       the transistors' over the steps within 1 dB, past the steps that g3 is
       fitted on. The datasheet and the model note say that S12 and S22 are
       not modelled.
     - model_compression_error_db at every corner.
   * - V5
     - The noise of the front end was taken at the current into the match, so
       the noise of the match itself was left out, and the model's noise
       figure came out low.
     - low
     - .noise at the output of the front end's deck, which holds the match.
     - model_nf_band_error_db at every corner.
   * - V6
     - ``make two-tone`` piped the check through tee, so it exited 0 on a miss.
     - low
     - The check's status is kept and returned.
     - The recorded ``make two-tone`` run.
   * - V7
     - The transistors' two-tone window began 20 ns after the tones, before the
       bias had followed them, so the figure moved with the window's start.
     - low
     - The tones are read from 2.1 us to 2.5 us, 500 ns after they start and
       200 ns after the fine time steps start, and the two 200 ns windows must
       agree within 0.25 dB (-0.76 and -0.77 dBm).
     - ``make two-tone``. test_two_tone_run_refuses_an_unsettled_product.
   * - V8
     - The decap fault moves only the transistor reference. Every figure of
       the model stays as it was, so a model with fixed parameters would catch
       it as well.
     - low
     - None. A slip outside the blocks must leave the model where it was. That
       the model is fitted at each corner shows in its parameters, which differ
       from corner to corner.
     - The fault entry on spec:model_s21_error_db. The model parameters in the
       datasheet.
   * - V9
     - Neither worst-of pick (the weaker tone, the worst S11) was tested in both
       orders, the fits of the front end and the compression sweep had no
       known-answer test, and parameters.txt printed numpy's type names.
     - low
     - Tests added, and the parameters are printed as plain numbers.
     - test_fit, test_model_bench.
   * - I1
     - With VSS bonded through 0.3 nH and VDD through 1 nH, the reference
       source's 1 pF returned to the board supply sat between the IP's VSS and
       the board through the mirror bypass, and K fell to 1.24 at tt and 1.21
       at ff_cold on the schematic (2.47 and 2.27 with it returned to the IP's
       VDD, ``make study-reference_line``).
     - high
     - Sref sits between IREF and the mirror bypass, and its on-resistance
       isolates the two at RF.
     - The rows with the reference returned to the board supply at both ends
       of both bond ranges, every corner, K held to the budget of 1.2.
   * - I2
     - The IP could not be switched off, and drew 0.69 mA at tt with the
       reference removed.
     - high
     - The power-down mode: Sref, Spd, Sdiv and the enable inverter.
     - off_current_ua and wake_up_ns at every corner, the wake bench at the
       fast and hot crossings (``make crossings``).
   * - I3
     - A 0 dBm tone took M1's gate-drain voltage past 2.0 V, and no input
       level that the IP survives was stated.
     - high
     - A stress bench on a 5 ps grid, in both states, and the absolute
       maximum input in the datasheet (``make absolute-max``).
     - stress_amplifying_v and stress_power_down_v at every corner. The
       absolute-maximum record in the note on device voltages.
   * - I4
     - Large-signal figures moved with the time step.
     - medium
     - Each large-signal bench was run once with its step halved: the
       compression sweep (10, 5, 2.5 and 1.25 ps, now 5 ps), the stress bench
       (5 and 2.5 ps) and the wake bench (16 and 8 ps).
     - ``make study-model_step_2p5ps``, ``make study-stress_half_step``,
       ``make study-wake_half_step``, each recorded in its bench's note.
   * - I5
     - The datasheet gave the model's noise in pA/√Hz while the model took a
       power density in A²/Hz.
     - medium
     - The model takes ``noise_current`` in A/√Hz, every parameter's
       description names its unit, and the datasheet gives each parameter in
       the unit that the model takes. ``make model-cards`` writes a card for
       each corner, and ``model/example.sp`` uses one.
     - test_model_card runs the example deck and holds its noise figure to
       the closed form.
   * - I6
     - S22 over the band was -9.2 dB at ff_cold.
     - medium
     - The output match was moved to a lower resistance at D2 with a larger
       Cout (see S7).
     - s22_band_db at every corner, -10 dB or better.
   * - I7
     - The input 1 dB compression point near -10 dBm was stated nowhere.
     - medium
     - The model bench prints the transistors' input P1dB from its
       compression sweep.
     - The stretch row p1db_dbm at every corner, and the datasheet.
   * - I8
     - Supply power follows the reference at about 65 uW a microamp, and no
       reference range was stated.
     - low
     - The range is 80 to 120 uA at tt.
     - The reference range rows (S21, S11, NF, K and power) at both ends.
   * - I9
     - The README's results table was copied by hand and repeated the
       datasheet, and the Touchstone comment named a run folder.
     - low
     - ``python3 doc/characteristics.py --write`` prints the README's and the
       datasheet's tables from one run. The README keeps the design, its
       diagram and its results, and sends the reader to the datasheet. The
       unused import in rfmeasure/fit.py is gone.
     - Reading of the documents.
   * - D1
     - An nfet Sref with its gate at VDD stays in weak inversion at ss and
       1.62 V.
     - high
     - Sref is a pfet with its gate on ENB and its well on IREF.
     - Every row at ss_cold and ss_hot. The op bench prints v_iref,
       i_reference_ua and reference_compliance_v.
   * - D2
     - With Sdiv in the lower divider leg CASB rises to VDD in power-down and
       node X to about 1.67 V while G1 sits at VSS.
     - medium
     - Sdiv sits in the upper leg at VDD, so CASB and X fall to VSS.
     - stress_power_down_v at every corner.
   * - D3
     - A power-down bench that starts from a supply ramp can read nodes still
       charging.
     - medium
     - The wake bench reads two off windows and is refused when the current
       or any listed node moves between them.
     - off_current_ua at every corner, with the settled node voltages printed.
   * - D4
     - The plan's wake-up budget came from estimates.
     - low
     - The bound stays at 1 us with no fast-charge path.
     - wake_up_ns at every corner, wake_up_01_ns recorded.
   * - S7
     - A larger de-Q resistor (480 ohm) centred S22 at ff_cold but put
       more than 2.0 V from drain to source on M2 at ff_cold with a -10 dBm
       input.
     - medium
     - A lower resistance at D2 (240 ohm), a larger Cout (0.88 pF) and Ld
       of 5.2 nH. S21 falls by about 1 dB.
     - s22_band_db and stress_amplifying_v at every corner,
       ``make study-release3_output``.
   * - S8
     - In power-down node X has no DC path and its tank is resonant at the
       carrier, so a tone at RFIN swung it below VSS and pumped it up over
       tens of microseconds, and M2 held more than 2.0 V from drain to source
       at ff_cold.
     - medium
     - A 40 um nfet clamps X to VSS in power-down, with its gate on ENB. M2
       then leaks with its whole width, 0.96 uA at ff, 1.98 V and 85 C.
     - stress_power_down_v at every corner. off_current_ua at the fast and
       hot crossings (``make crossings``).
   * - S9
     - EN comes from the board, so the enable inverter held the whole supply
       plus the bounce of the IP's VSS, and the RF current of Ld through the
       decap's 3.3 ohm left 26 mV of ripple across the rails at ff_cold with
       a -10 dBm input.
     - medium
     - EN reaches the inverter through 10 kohm and 0.5 pF to VSS, 1 pF holds
       ENB to VSS, and the decap's damping is 1.3 ohm, which still holds the
       bond loop's Q near 3.
     - stress_amplifying_v at every corner, the package rows.
   * - S10
     - The third release's 6 ohm estimate of the M1 gate resistance left out
       the poly contacts and necks. Counted in full the one-end geometry is
       8.5 ohm.
     - medium
     - Poly strips contact every finger at both ends and the gate bars form
       a ring fed from the G1 lead, 1.9 ohm. The match was recentred on the
       50 fF that this adds at G1.
     - nf_band_db at every corner, ``make study-one_end_gate``.
   * - E1
     - When EN fell, the tank clamp pulled node X to VSS at once while CASB
       drained through the lower divider resistor, so M2 conducted from VDD
       into the clamp. The review read 4.25 nC at tt, more than staying on
       for 0.9 us.
     - high
     - Scasb, a 4 um nfet from CASB to VSS on ENB in ``cascode_bias``, and
       the clamp's gate on HOLD (S12).
     - entry_charge_ratio and off_current_entry_ua at every corner (entry
       bench), edge_stress_v through entry and wake-up under a -10 dBm
       tone, the cascode_bias configuration's own entry row,
       ``make study-no_casb_switch``.
   * - E2
     - In power-down G1 was held only through Rb, so a transmitter's tone at
       RFIN took M1 past 2.0 V, and the rating came from the schematic.
     - high
     - Sg, a thick-oxide switch from G1 to S1 on ENB (T1, T6, S11).
     - transmit_stress_v and transmit_thick_stress_v with +5 dBm from 50 ns
       after EN falls, the input impedance in power-down recorded
       small-signal and at +5 dBm, ``make absolute-max`` on the extracted
       leaves.
   * - E3
     - A 10 ns supply ramp with a 0.5 nH VDD bond overshot past 2.0 V at
       ff_cold, and no rise time was stated.
     - medium
     - The datasheet states a least rise time of 50 ns, from a sweep of 10
       to 50 ns on the schematic (note on the supply ramp).
     - ramp_stress_v at ff_cold with no VDD bond and with 1 nH.
   * - E4
     - ``make model-cards`` stopped at the first corner whose model bench
       missed any row, and wrote no card.
     - medium
     - The recipe writes a card from every corner's run whatever the bench's
       verdict, and fails only when a run left no parameters.
       model_compression_error_db has two recorded attempts and stays
       listed.
     - ``tests/test_model_card.py``, which runs the recipe with a stand-in
       for the run that exits 1 as for a missed row, and with one corner
       that leaves no run.
   * - E5
     - The datasheet's model section left out the ground of the gnd
       terminal, the bonds inside the fit, where pre_osdi goes and the
       source temperature of the noise figure, and its example matched no
       corner. Ratings said "deliver" of an available power.
     - low
     - Each stated once in the model section, with a worked example from
       this release's card of ss_hot. Ratings are given in available power,
       rounded down, and maximum times rounded up.
     - reading of the datasheet, the model example deck and its test.
   * - T1
     - A thin-oxide Sg with its gate at ENB holds the supply plus the swing
       of G1 and S1 across its own oxide, at any width, and the stress bench
       listed its devices by hand.
     - high
     - Sg is thick oxide (T6). The stress benches read every MOS of the
       cells from one list, on all four terminals, thin devices against
       2.0 V and Sg against 5.0 V.
     - stress, edges, transmit and ramp rows at every corner,
       ``tests/test_stress_devices.py``, which resolves every MOS of the
       cells to the nets that the list names.
   * - T2
     - Moving Ld into the input side's parent would break the model's
       output fit.
     - high
     - Ld sits in ``lna_output``, the schematic parent of the drawn
       ``output_match``, which the model decks use.
     - model_s21_error_db and the model rows at every corner.
   * - T3
     - Scasb of a few kohm leaves a time constant of tens of nanoseconds.
     - medium
     - Scasb of 4 um, about 150 ohm.
     - entry_charge_ratio at every corner.
   * - T4
     - A transmit tone present while EN switches had no budget.
     - medium
     - The datasheet states that the power-down rating holds from 50 ns
       after EN falls until EN rises, and the amplifying rating otherwise.
     - transmit_stress_v and transmit_thick_stress_v at every corner.
   * - T5
     - The budgets of 2.40 dB and 13.0 dB had no margin for Sg and the
       leaves' wiring.
     - low
     - Budgets of 2.50 dB and 12.6 dB at nominal bonds, with Sg's cost
       stated, and every leaf's row run on the whole IP.
     - s21_budget_db and nf_band_budget_db at every corner, the studies of
       the input switch.
   * - T6
     - A gate resistor on a thin-oxide Sg still leaves 2.08 V from gate to
       body, and a thick Sg wired straight to ENB pumps ENB with the tone.
     - high
     - Sg is a thick-oxide nfet_g5v0d10v5 at L = 0.5 um with 20 kohm from ENB
       to its gate.
     - the stress rows with the body terminals, transmit_stress_v on the
       devices on ENB.
   * - S11
     - Sg drawn at 200 um cost more S21 and noise figure on the extracted
       leaves than on the schematic, because its drain junctions and its
       stripes add capacitance at G1, and the match moved off centre.
     - medium
     - Sg at 140 um, which holds the peak VGS of M1 at 0.40 V at ss_hot with
       +5 dBm (schematic), and the match recentred on the extracted leaves
       (Lg 7 nH, Ls 0.45 nH).
     - s21_budget_db, nf_band_budget_db, ``make study-input_switch_200um``,
       ``make study-no_input_switch``, ``make
       study-release4_input_match``, ``make study-input_switch_swing``.
   * - S12
     - With the clamp's gate on ENB, node X floated with the tank after EN
       rose while CASB was still low, and a -10 dBm tone swung it below VSS,
       2.05 V across M2 at ff_cold on the schematic.
     - high
     - The clamp's gate is HOLD, the inverse of CASB, with 1 pF to VSS, so
       X stays clamped until the cascode is up, and on entry the clamp closes
       only once M2 is off.
     - edge_stress_v at every corner, ``make study-clamp_on_enb``.
   * - S13
     - The entry bench first ran its charge with the tone and its fine time
       grid, which made it the longest run of the sign-off, and a repeating
       PWL grid cannot end on its own.
     - low
     - The charge comes from a quiet run with no grid (entry), and the device
       voltages from their own bench (edges), whose first grid is stopped by
       moving its delay out of the run.
     - the CI run time, recorded with the release.
   * - F1
     - The datasheet held thin devices to 2.0 V on every terminal pair and
       the off current to nanoamps, though M2's drain-body exceeds 2.0 V and
       ff at 85 C gives 0.99 uA.
     - medium
     - Both narrowed.
     - ``make crossings``, drain-body unread.
