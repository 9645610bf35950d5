Corner crossings
================

The four sign-off corners pair slow process with low supply and high passives,
and fast process with high supply, cold and low passives. ``make crossings``
runs the op, sp, noise and power benches once on the extracted core at the
crossings that the ranges allow, from ``studies/crossings.toml``, which adds
these corners to the models configuration and judges every row there. The
tran bench is left out, because the power bench shows the same power-up and
the sp bench the small-signal gain. The wake bench runs at the three fast
and hot crossings, where the off current binds. The target fails when any run
or row fails. Its last run exited non-zero on the rows listed below.

=====================  =======  =====  ====  =====  ====  =====  =====  ======  =====  =====
Crossing               Process  VDD    Temp  R, C   S21   S11    S22    NF      K      K, 20
                                (V)    (C)          (dB)  (dB)   (dB)   (dB)           to 60
                                                    min   max    max    max     min    GHz min
=====================  =======  =====  ====  =====  ====  =====  =====  ======  =====  =====
tt_low_hot             tt       1.62   85    typ    12.2  -14.8  -15.7  2.44    1.39   1.02
tt_high_cold           tt       1.98   -40   typ    13.3  -17.3  -14.9  1.52    1.39   1.02
ff_low_hot             ff       1.62   85    low    11.8  -14.2  -14.1  2.38    1.45   1.02
ss_lowrc_low_hot       ss       1.62   85    low    11.7  -14.5  -15.1  2.54    1.36   1.02
ss_lowrc_low_cold      ss       1.62   -40   low    11.8  -15.9  -13.7  1.70    1.38   1.02
ss_lowrc_high_hot      ss       1.98   85    low    12.3  -15.4  -14.9  2.39    1.37   1.02
ss_lowrc_high_cold     ss       1.98   -40   low    12.6  -16.1  -13.3  1.59    1.38   1.02
ff_highrc_low_hot      ff       1.62   85    high   12.5  -14.4  -13.9  2.34    1.43   1.02
ff_highrc_low_cold     ff       1.62   -40   high   13.1  -16.2  -14.4  1.56    1.42   1.02
ff_highrc_high_hot     ff       1.98   85    high   13.5  -16.4  -13.9  2.17    1.41   1.02
ff_highrc_high_cold    ff       1.98   -40   high   14.1  -18.0  -14.1  1.45    1.39   1.02
=====================  =======  =====  ====  =====  ====  =====  =====  ======  =====  =====

Each figure is the worst over the nominal bench and every RFGND return,
supply bond, reference return, reference current and Cin bottom plate of the
rows, from ``make crossings`` of the fourth release (extracted core). The least
headroom is 0.52 V for M1, 0.76 V for M2 and 0.63 V for Mb, and the reference
source keeps 0.45 V or more of its supply at every crossing (op bench).

===================  ================  ======================
Crossing             Power (mW)        Worst of 16 mismatch
                                       samples (mW)
===================  ================  ======================
tt_low_hot           7.05              7.74
tt_high_cold         9.78              10.9
ss_lowrc_high_hot    9.84              10.8
ff_highrc_high_hot   11.3              12.3
ff_highrc_high_cold  10.6              11.8
===================  ================  ======================

Three rows are missed there, all of them on supply power, which the
specification bounds at the typical corner only: power_mismatch_mw at
ff_highrc_high_hot (12.32 mW, the worst of 16 samples), and
power_reference_range_mw with 120 uA of reference at ff_highrc_high_hot
(12.92 mW) and ff_highrc_high_cold (12.19 mW). The reference range is stated
at tt, where 120 uA gives 9.7 mW. The cases are recorded and listed in
signoff/pending rather than mended.

The wake bench at the fast and hot crossings ran again on the fifth release's
extracted leaves, with the same ``signoff sim studies/crossings.toml wake
--corner CORNER`` commands as the target's, while the tables above are from
the fourth release. Its off current is 0.485 uA at ff_low_hot, 0.485 uA at
ff_highrc_low_hot and 0.987 uA at ff_highrc_high_hot, under the 1 uA row with
little margin at 1.98 V and 85 C, and the wake-up to 0.5 dB takes 418, 674
and 640 ns. It comes from M2,
whose source the tank clamp holds at VSS in power-down, so that the whole
width of M2 leaks with the supply across it. At the sign-off corners it stays
below 9 nA.

The current of M1 rises with VDD, because
the bench reference adds (VDD - V(IREF))/100 kohm to its current, and the
mirror's VDS mismatch grows with V(X).
