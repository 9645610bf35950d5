Supply bonds
============

The amplifier is bonded through 0.1 to 0.3 nH on VSS and up to 1 nH on VDD,
with 0.3 ohm a nH. The first schematic was simulated with VSS and VDD on ideal
nodes, and it does not survive these bonds.

Cause
-----

Ld returns its RF current through the VDD bond, so with no decoupling the bond
adds to Ld and moves S21. The gate of M2 is held by its bypass to VSS, so a
VSS bond puts inductance in the gate of the common-gate device, which shows
negative resistance above the series resonance of the bypass with the bond.
The present design without its supply decap shows both. With 1 nH of VDD bond
and 0.3 nH of VSS bond, K falls to -0.89 at tt and -0.90 at ff_cold, and S21
moves by up to 1.6 dB at tt and 2.0 dB at ff_cold between no VDD bond and 1 nH
(``make study-no_supply_decap``, schematic).

Fix
---

``supply_decap`` places 79 pF of MIM in 44 units from VDD to VSS through
1.3 ohm of poly. The bond loop is at most 1.3 nH, so the decap resonates with
it near 0.5 GHz, where its characteristic impedance is 4 ohm, and the
resistor holds the loop's Q near 3. The third release used 3.3 ohm, which
damped the loop harder, but the RF current of Ld through it left 26 mV of
ripple across the rails at ff_cold with a -10 dBm input, past the 20 mV that
the stress rows allow (see the note on device voltages). At 2.44 GHz the decap returns Ld's current to VSS,
so only the VSS bond and the damping resistor stay in series with the output
tank. On the extracted core, S21 then moves by at most 0.62 dB with the VDD
bond (``signoff run signoff/lna.toml`` of the third release).

The damping resistor is the larger part of that shift. With the output tank's
resistive load, an undamped decap also holds K on the schematic (1.70 or
more) and moves S21 by only 0.37 dB (``make study-undamped_decap``). The
resistor stays, because without it the bond resonance is damped by the output
load alone. The first decap of 40 pF with 6 ohm moves S21 by 0.97 dB at
ss_cold on the extracted core (``make study-small_decap``), which the larger
decap improves to 0.61 dB.

The benches bond VSS with 0.2 nH and VDD with 0.5 nH (``vss_bond`` and
``vdd_bond`` in the bench environment). The project's package rows run S21,
S11, the noise figure, K and delta in both stability ranges at both ends of
both ranges at every corner, and s21_vdd_bond_shift_db holds the change of
S21 from no VDD bond to 1 nH to 1 dB at both ends of the VSS range.
