Corner crossings
================

The four sign-off corners pair slow process with low supply and high passives,
and fast process with high supply, cold and low passives. ``make crossings``
runs the op, sp, noise and power benches once on the extracted core at the
crossings that the ranges allow, from ``studies/crossings.toml``, which adds
these corners to the models configuration and judges every row there. The
tran bench is left out, because the power bench shows the same power-up and
the sp bench the small-signal gain. The target fails when any run or row
fails. Its last run exited non-zero on one row, listed below.

=====================  =======  =====  ====  =====  ====  =====  ======  =====  =====
Crossing               Process  VDD    Temp  R, C   S21   S11    NF      K      K, 20
                                (V)    (C)          (dB)  (dB)   (dB)           to 60
                                                    min   max    max     min    GHz min
=====================  =======  =====  ====  =====  ====  =====  ======  =====  =====
tt_low_hot             tt       1.62   85    typ    13.5  -13.2  2.61    1.51   1.02
tt_high_cold           tt       1.98   -40   typ    14.4  -13.0  1.70    1.48   1.02
ff_low_hot             ff       1.62   85    low    12.9  -12.6  2.57    1.59   1.02
ss_lowrc_low_hot       ss       1.62   85    low    12.9  -12.1  2.68    1.47   1.02
ss_lowrc_low_cold      ss       1.62   -40   low    13.0  -12.3  1.82    1.49   1.02
ss_lowrc_high_hot      ss       1.98   85    low    13.4  -11.9  2.57    1.48   1.02
ss_lowrc_high_cold     ss       1.98   -40   low    13.6  -11.8  1.75    1.47   1.02
ff_highrc_low_hot      ff       1.62   85    high   13.8  -12.5  2.54    1.57   1.02
ff_highrc_low_cold     ff       1.62   -40   high   14.3  -13.7  1.73    1.54   1.02
ff_highrc_high_hot     ff       1.98   85    high   14.7  -13.7  2.41    1.54   1.02
ff_highrc_high_cold    ff       1.98   -40   high   15.2  -13.7  1.65    1.49   1.02
=====================  =======  =====  ====  =====  ====  =====  ======  =====  =====

Each figure is the worst over the nominal bench and every RFGND return,
supply bond and Cin bottom plate of the rows. The change of S21 with the VDD
bond stays at 0.77 dB or less, and the least headroom is 0.52 V for M1,
0.76 V for M2 and 0.64 V for Mb, from the op bench's replicas of one finger
each (see the note on the replica devices).

===================  ================  ======================
Crossing             Power (mW)        Worst of 16 mismatch
                                       samples (mW)
===================  ================  ======================
tt_low_hot           7.18              7.68
tt_high_cold         10.1              10.9
ss_lowrc_high_hot    10.0              10.7
ff_highrc_high_hot   11.5              12.2
ff_highrc_high_cold  10.9              11.8
===================  ================  ======================

The one row missed is power_mismatch_mw at ff_highrc_high_hot, where the
worst of 16 samples draws 12.23 mW. The specification bounds the supply power
at the typical corner only, where it is 8.6 mW, so the case is recorded and
listed in signoff/pending rather than mended. The current of M1 rises with
VDD, because the bench reference adds (VDD - V(IREF))/100 kohm to the 100 uA,
and the mirror's VDS mismatch grows with V(X).
