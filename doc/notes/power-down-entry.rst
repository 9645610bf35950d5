Power-down entry and the tank clamp
===================================

When EN falls, ENB rises about 5 ns later, behind the enable filter. The
fourth release then clamped node X to VSS at once while CASB drained through
the lower divider resistor (about 0.45 us), so M2 stayed on and conducted
from VDD into the clamp. Two changes remove that current.

CASB switch
-----------

Scasb, a 4 um nfet from CASB to VSS with its gate on ENB, pulls CASB and,
through Rdeq and Rg2, the gate of M2 to VSS within a few nanoseconds, against
the 10.1 pF bypass and the 2.5 pF at the gate. About 150 ohm is needed,
because a switch of a few kohm leaves a time constant of tens of
nanoseconds. When EN rises, Sdiv and Scasb conduct together for a few
nanoseconds.

Hold for the tank clamp
-----------------------

With the clamp's gate on ENB, the clamp also let go of node X as soon as EN
rose, while CASB was still near VSS. Node X then floated with the tank at
the carrier, and a -10 dBm tone, which M1 takes in as soon as Sg opens,
swung X below VSS under D2. The edges bench (``benches/edges.sp``) put
2.05 V across M2 from drain to source at ff_cold on the schematic (``make
study-clamp_on_enb``, which puts the clamp's gate back on ENB).

The clamp's gate is now HOLD, the output of a small inverter in
``cascode_bias`` whose input is CASB. HOLD is high while CASB is below about
half the supply, so X stays clamped through a wake-up until CASB has lifted
the cascode, and M2 then holds X above VSS. On entry the clamp closes only
once Scasb has pulled CASB down, so M2 is off before X is clamped and no
current flows from VDD into the clamp. HOLD carries 1 pF to VSS, because the
clamp's gate couples the swing of X into it, and without that capacitor the
inverter's pfet held 2.07 V from drain to source at ff_cold on the
schematic. Sg stays on ENB, so that G1 is held within a few nanoseconds of
EN falling.

Charge
------

The entry bench (``benches/entry.sp``) ramps up the supply, lets the bias
settle, and lowers EN at 2.0 us with no input. It integrates the supply
current from EN falling to 1 us later, less the off current read over the
last quarter of that span, and compares the result with the charge of
100 ns of amplifying at the same corner, the mean current from 1.8 to
1.9 us. The off current must not move by more than 0.01 uA between the last
two quarters, so a bench that reads it before the nodes have settled fails.

On the schematic (``signoff sim signoff/lna.toml entry --corner CORNER
--schematic``) the ratio is 0.11 at tt and 0.08 at ff_cold. With Scasb taken
out and the hold in place (``make study-no_casb_switch``, which reads the
off current 3 us after EN falls because it settles more slowly) it is 0.55
at tt and 0.68 at ff_cold, so the hold alone already meets the budget, and
Scasb cuts the charge by a further factor of five to eight.
