Input match centre
==================

The input network is Lg of 8.6 nH from RFIN, then Cin of 5 pF, the gate
resistance of M1 and Ls of 0.5 nH to RFGND. It was centred on the extracted
core, over an RFGND return from 0.1 to 0.3 nH and the supply bonds.

First schematic
---------------

The first schematic had Lg of 9 nH and Ls of 0.05 nH, with Cin at the pad.
With the rest of the present design on the schematic, that network gives
-8.6 dB of S11 in the band at tt and -6.8 dB with a 0.1 nH return
(``make study-first_input_match``). The
resonance of Lg with the gate capacitance, which includes Cgd of M1 with its
Miller gain through the cascode, sat above the band, and 0.05 nH of Ls gave
less degeneration than the match needs. The first release set Lg of 10.8 nH
and Ls of 0.2 nH.

Drawn core
----------

The drawn core adds about 50 fF at G1, which moves the input resonance down.
The input of the first release on the extracted core gives -10.7 dB of S11 at
tt and -9.0 dB with a 0.1 nH return, which misses s11_band_return_typical_db
(``make study-release1_input``). The same study shows the coupling of the
note on the Cin bottom plate, a least K of 1.03.

Fix
---

Cin now follows Lg (see the note on the Cin bottom plate), so its bottom-plate
capacitance adds to the gate. Lg is 8.6 nH and Ls 0.5 nH. The smaller Lg loses
less, so the noise figure fell while S21 fell by about 1.5 dB. The rows
s11_band_return_typical_db, s11_band_return_db and the package rows hold S11
over the returns and bonds on the extracted core.
