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
and 0.3 nH of VSS bond, K falls to -0.09 at tt and -0.18 at ff_cold, and S21
moves by 1.3 to 2.0 dB between no VDD bond and 1 nH
(``make study-no_supply_decap``, schematic).

A decap from VDD to VSS alone does not cure this. It resonates with the loop
of the two bonds, and without damping it drives K to 0.85 at tt and 0.65 at
ff_cold in the same package (``make study-undamped_decap``, schematic).

Fix
---

``supply_decap`` places 40 pF of MIM from VDD to VSS through 6 ohm of poly.
The bond loop is at most 1.3 nH, so the decap resonates with it near 0.7 GHz,
and 6 ohm is close to the loop's characteristic impedance, which damps it.
At 2.44 GHz the decap returns Ld's current to VSS, so only the VSS bond stays
in series with the output tank. The output tank is also tuned to resonance and
loaded by 300 ohm (see the note on the output match), which takes most of the
remaining sensitivity of S21 to that bond and damps the gate loop from the
drain.

The benches bond VSS with 0.2 nH and VDD with 0.5 nH (``vss_bond`` and
``vdd_bond`` in the bench environment). The project's package rows run S21,
S11, the noise figure, K and delta in both stability ranges at both ends of
both ranges at every corner, and s21_vdd_bond_shift_db holds the change of
S21 from no VDD bond to 1 nH to 1 dB at both ends of the VSS range.
