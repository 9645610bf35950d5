Design review
=============

The architecture and its first estimates were reviewed before design work by
reviewers who had only the requirements and the architecture (rows 1 to 9).
A second review added the RFGND case (C1). Simulation of the first schematic
changed the design in three places (S1 to S3), and those changes had the same
kind of review (R1 to R3). The first release was then run in conditions that
its benches left out, and the layout of the core was reviewed before it was
drawn (P1 to P4 and L1 to L5). Simulation of the drawn core changed the input
network and the output match (S4 to S6). Each finding names the test or run
that covers it. Figures come from the extracted core in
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
     - The reference delivers 112 uA, not 100 uA, so a 1:50 mirror gave
       5.6 mA and 10.4 mW. With 7 % mirror sigma and V(X) 0.15 V above
       VGS(Mb), the worst of 16 samples reached 12.1 to 12.8 mW. Writing M1 or
       Mb as m copies would double the spread.
     - high
     - Ratio 1:45 from the current that reaches Mb. M1 and Mb are each one
       instance with nf. V(X) is within 50 mV of VGS(Mb) at tt (0.809 V
       against 0.796 V).
     - power_mismatch_mw, 16 samples at tt (worst 9.37 mW). The power bench
       prints i_m1_ma and v_x. test_mirror_ratio.
   * - 2
     - The gain budget was about 10 dB below what the input match gives, so
       the first planted fault (divider tapped low) moved S21 by only 2 to 4 dB
       and passed s21_db.
     - high
     - S21 is set near 16 dB by the output tank (see S3). The planted fault
       exchanges the two divider resistors, which cuts off the cascode.
     - The fault entry on spec:s21_db, caught. headroom_m1_v at every corner.
   * - 3
     - The specification asks for two planted circuit faults, one of which
       moves a figure of the model. The first estimates had one.
     - medium
     - A second circuit fault, which the model's block simulations cannot
       follow, comes with the model in the third release.
     - Listed as model_fault in signoff/pending until then.
   * - 4
     - The cascode gate loop (150 pH, Rdeq, gate of M2) rings above the
       20 GHz of the K sweep, and a 10 ps step cannot resolve it.
     - medium
     - The sp bench sweeps to 60 GHz, and the tran bench's idle window has a
       breakpoint every 2 ps. Simulation placed the loop lower (S1).
     - k_min_60ghz and delta_max_60ghz at every corner (least K 9.5 at
       ff_cold). idle_output_mv at every corner.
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
     - g1 from the small-signal gain and g3 only from points with less than
       0.5 dB of compression, in the model of the third release.
     - Listed as model and two_tone_record in signoff/pending.
   * - 7
     - A compression sweep of 36 separate transients on the extracted core
       would take 30 to 60 minutes of CI.
     - medium
     - One transient a corner with 5 dB steps, in the third release. Faults
       aim at short benches.
     - The whole ``signoff run`` of this release takes about 10 s on 8 cores.
   * - 8
     - Re(Zin) was written as ωT·(Ls + 0.2 nH) alone, which ignores the loss
       of Lg and the gate resistance.
     - low
     - Formula corrected. Simulation then set Ls at 0.2 nH rather than 0 to
       0.1 nH (see the note on the input match centre).
     - s11_band_typical_db and s11_band_db at every corner.
   * - 9
     - The expected benefit of the tank ignored the output resistance of M1,
       which loads node X more than the tank does.
     - low
     - Expectation restated as below 0.1 dB and measured.
     - nf_without_tank_db beside nf_band_db. The tank gains 0.04 to 0.11 dB
       (0.07 dB at tt).
   * - C1
     - Ls is small, so the RFGND return supplies much of the degeneration, but
       the ports did not say what return the match needs. One ordinary 1 nH
       bond wire gives -8.1 dB of S11 and 11.2 dB of S21 at tt (sp with
       return_inductance=1n).
     - high
     - The ports table requires a return of 0.2 nH, from 0.1 to 0.3 nH.
     - The project's rows s21_return_db, s11_band_return_typical_db,
       s11_band_return_db, nf_band_return_db, rollett_k_return and
       rollett_delta_return at 0.1 and 0.3 nH at every corner.
   * - S1
     - Simulation of the first schematic. The gate of M2 is 0.38 pF, so the
       150 pH resonates near 20 GHz, and K fell to 0.73 at 20 GHz at tt.
     - high
     - A 2.5 pF MIM holds the gate of M2 to VSS inside lna_core, after Rdeq.
     - rollett_k and k_min_60ghz at every corner.
   * - S2
     - Simulation of the first schematic. VGS is about 0.80 V at this current
       density, and M2 needs 0.89 V with body effect, so CASB at 0.70 VDD would
       put V(X) near 0.37 V.
     - medium
     - The divider sets CASB at about 0.94 VDD.
     - headroom_m1_v, headroom_m2_v, headroom_mb_v at every corner. v_x at tt.
   * - S3
     - Simulation of the first schematic. A 250 ohm transformation at D2 gave
       22.5 dB of S21, because a matched input gives about 0.1 S.
     - low
     - Ld of 3.3 nH and Cout of 0.72 pF tune the output tank a little below
       the band. S22 is about -2 dB, which no row bounds.
     - s21_db, 15.9 to 16.6 dB over the corners.
   * - R1
     - The route from the new gate bypass to the fingers of M2 has inductance
       that extraction does not give. A design deck of the schematic with
       100 pH and M2's 4.2 ohm of gate resistance gave a least K of -0.42 at
       tt and -1.37 at ff_cold over 0.1 to 60 GHz.
     - high
     - A 12 ohm poly resistor between the bypass and the gate of M2. The
       route must stay under 150 pH in the layout.
     - ``make gate-route`` on the schematic, 1 fF to 150 pH at every corner
       and RFGND return (least K 1.81, least k_min_60ghz 2.39).
   * - R2
     - At ff_cold V(X) is 0.2 V above VGS(Mb), so M1 carries 5.49 mA against
       4.78 mA at tt, and the supply takes 11.2 mW. Sixteen mismatch samples
       at ff_cold span 10.1 to 11.9 mW (``signoff sim signoff/lna.toml power
       --corner ff_cold``), and a wider draw can pass 12 mW.
     - low
     - No change. The specification bounds power at the typical corner, and
       power_mismatch_mw draws its samples at tt because it names no corner.
     - power_corners_mw records the power at every corner (11.21 mW at
       ff_cold).
   * - R3
     - Mb is 7 um wide in 2 fingers, on a bin edge of the kit. ngspice
       without hsa compatibility bins by total width, puts Mb in the 5 to
       7 um bin, and the mirror ratio runs away.
     - medium
     - The sign-off sets hsa compatibility, under which binning follows the
       finger width and M1 and Mb share a bin. The extracted core must keep
       that.
     - test_mirror_ratio holds the ratio at 45 within 3 % at tt, at ff and
       -40 C, and at ss and -40 C, and fails without hsa compatibility.
