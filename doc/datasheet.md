# cacao-tank 2.4 GHz low-noise amplifier

cacao-tank is the receive front end of a wireless microcontroller for the 2.400 to 2.4835 GHz band. It is hard IP in SKY130, built from nfet_01v8 devices, the PDK's MIM capacitors and poly resistors, and lumped coils with a Q of 10 at 2.44 GHz. M1 is an inductively degenerated common-source device, matched to 50 ohm by Lg and Ls, and M2 is its common-gate cascode. A series Lr-Cr branch from the drain of M1 (node X) to ground resonates the capacitance of node X at the carrier, so that node X takes no signal current and the noise of M2 is suppressed. An L-C network, tuned to resonance and loaded by a de-Q resistor, couples the drain of M2 to the 50 ohm output. A current mirror fed from IREF biases M1, a resistive divider biases the gate of M2, and a damped decap from VDD to VSS keeps the amplifier stable and its gain steady on its supply bonds.

Every on-chip device is drawn, in four leaf cells, so the integrator draws only the coils and the routes from the leaves to the coils and pads. In power-down the input switch Sg holds the gate of M1 on its source, so that a transmitter sharing the antenna pin can drive the input while the receiver sleeps.

Every figure in this datasheet names the run that made it and says whether it comes from the extracted layout (the four leaves extracted by Magic, capacitance only, with the coils and the estimates of `cells/lna.spice` as SPICE), the schematic, or the behavioural model.

## Block diagram

```
                   VDD -----------+-------------------------+
                                  |                         |
                             Ld || Rload              supply_decap
                                  |                  (79 pF, 1.3 ohm)
                     D2 ----------+---- Cout -- RFOUT        |
                                  M2 -- Rg2 -- bypass -- Rdeq -- 150 pH -- CASB
                                  |              |                (cascode_bias: Sdiv, Scasb, divider)
                                  |            Cbyp -- VSS
                     X  ----------+---- Lr ---- Cr ---- VSS
                                  |   clamp (HOLD) to VSS
                                  |
   RFIN -- Lg -- Rgate -- IN -- Cin -- G1 M1
                                      |  |
                                      |  S1 -- Ls -- RFGND
                                      Sg (ENB) from G1 to S1
                                      Rb
                                      |
   IREF -- Sref -------------------- mirror -- Mb (diode), Spd to VSS

   EN -- filter, inverter -- ENB, the gate of Sref, Spd, Sdiv, Scasb and Sg
   CASB -- inverter -- HOLD, the gate of the tank clamp
```

| Block | Cell | Contents |
|---|---|---|
| input match | `lna_front` in `cells/lna.spice` | Lg 7 nH and Ls 0.45 nH, with the gate resistance estimate |
| core (drawn) | `lna_core` | M1 and M2 (90 fingers of 3.5 um at 0.15 um), Cin 5.0 pF (three MIM units), Cr 10.1 pF, Mb (1:45), Rb, the M2 gate bypass (2.5 pF) with Rdeq 10 ohm and Rg2 12 ohm, Sref, Spd, Sg (140 um thick-oxide nfet with 20 kohm to its gate) and the 40 um tank clamp |
| interstage tank | `lna_front` | Lr 6 nH, with Cr and the clamp in the core |
| cascode gate bias (drawn) | `cascode_bias` | poly divider to 0.94 VDD with Sdiv at VDD, Scasb from CASB to VSS, 10.1 pF bypass, the enable inverter with 10 kohm and 0.5 pF on EN and 1 pF on ENB, and the HOLD inverter from CASB with 1 pF on HOLD |
| output match | `lna_output` in `cells/lna.spice`, with `output_match` (drawn) | Ld 5.2 nH, with Rload 240 ohm and Cout 0.88 pF in the drawn leaf |
| supply decoupling (drawn) | `supply_decap` | 79 pF of MIM through 1.3 ohm |

## Ports

| Port | Direction | Function | Range |
|---|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip by Cin | 2.400 to 2.4835 GHz |
| RFOUT | output | 50 ohm RF output, DC-blocked on chip by Cout | |
| VDD | supply | supply of the amplifier and its bias | 1.62 to 1.98 V |
| VSS | ground | ground of every block except the source return of M1 | |
| RFGND | ground | source return of M1 through Ls | |
| IREF | input | bias reference current, sunk into the mirror through Sref | 80 to 120 uA, from a source that holds its current with 0.4 V across it |
| EN | input | enable, 1.8 V CMOS level, high to amplify and low for power-down | VSS to VDD, always driven (no pull on chip) |

| Bond | Nominal | Allowed range | Bench parameter |
|---|---|---|---|
| RFGND to board ground | 0.2 nH, Q of 10 | 0.1 to 0.3 nH | `return_inductance` |
| VSS to board ground | 0.2 nH, 0.3 ohm a nH | 0.1 to 0.3 nH | `vss_bond` |
| VDD from the board supply | 0.5 nH, 0.3 ohm a nH | 0 to 1 nH | `vdd_bond` |

The inductance from RFGND to the board ground adds to Ls in the degeneration of M1, so the input match depends on it. That calls for several parallel down-bonds or a bump. VSS also needs a short bond, because the gate bypass of M2 returns to it. The supply decap returns the RF current of Ld to VSS, so a long VDD bond moves S21 by less than 1 dB.

The reference source's impedance (100 kohm in parallel with 1 pF in the benches) may return to the IP's VDD or to the board supply ahead of the VDD bond. The on-resistance of Sref keeps that line off the mirror bypass at RF, so the amplifier's stability does not depend on where it returns. While amplifying, the op bench puts IREF 0.45 V below VDD at ss_cold (extracted layout), the least at any corner, so the source must hold its current with 0.4 V across it. In power-down, when Sref is open, it must not drive IREF above its own supply.

The IP contains no ESD protection, and RFIN, the node between Lg and Cin, and RFOUT have no DC path on chip. The pad ring must clamp RFIN, RFOUT, IREF, EN and VDD and set the DC level of RFIN and RFOUT. A clamp's capacitance at RFIN adds to the 150 fF of pad that the characteristics below assume, and the input match must then absorb it.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| junction temperature | -40 | 27 | 85 | C |
| reference current at IREF | 80 | 100 | 120 | uA |
| RFGND bond inductance | 0.1 | 0.2 | 0.3 | nH |
| VSS bond inductance | 0.1 | 0.2 | 0.3 | nH |
| VDD bond inductance | 0 | 0.5 | 1 | nH |
| source and load impedance | | 50 | | ohm |
| pad capacitance at RFIN and RFOUT | | 150 | | fF |
| supply rise time, 0 to VDD | 50 | | | ns |

The characteristics hold at the four sign-off corners:

| Corner | Process | VDD | Temperature | Poly resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

## Absolute maximum ratings

| Rating | Min | Max | Unit |
|---|---|---|---|
| supply VDD to VSS | | 1.98 | V |
| EN and IREF | VSS | VDD | |
| available input power at RFIN, amplifying | | -6 | dBm |
| available input power at RFIN, in power-down, from 50 ns after EN falls until EN rises | | +5 | dBm |
| supply rise time, 0 to VDD | 50 | | ns |

Every thin-oxide device is held to 2.0 V from gate to source, drain and body, and from drain to source (the supply's maximum of 1.98 V and 20 mV of ripple), and the thick-oxide input switch Sg to 5.0 V. The drain-body junction of M2 is not held to 2.0 V, because D2 sits at VDD through Ld and swings above it, and it exceeds 2.0 V at the amplifying rating and at -10 dBm. Each input rating is an available power from 50 ohm at which every device stays within its limit at every corner, rounded down to a whole dB.

Amplifying, a device first reaches 2.0 V at -5.0 dBm at ff_cold (1.998 V at -6 dBm and 2.001 V at -4 dBm, `make absolute-max ABSOLUTE_MAX_CORNERS=ff_cold`, extracted layout), so the rating is -6 dBm. In power-down with settled nodes the thin devices stay at 1.990 V or less and Sg at 2.19 V or less up to +10 dBm, the top of that sweep, at ff_cold. The same target did not print its summary, because the amplifying runs at +6 dBm and above, far past the rating, did not settle within their window and gave no figure, so the crossing above is read from the runs' own figures. The sweep ran at ff_cold only, the corner that binds every stress row, and the other corners were not swept in this release.

The power-down rating is the one that the transmit row holds at every corner: +5 dBm available at RFIN from 50 ns after EN falls, when the enable filter, the inverter and Sg have acted (1.985 V at most on the thin devices and 2.11 V on Sg, at ff_cold). The radio's transmitter may drive the shared antenna pin at up to +5 dBm available from 50 ns after EN falls until EN rises again, and it must stop before EN rises, because from then on the amplifying rating applies. The supply must take 50 ns or longer to rise from 0 to VDD, because a faster ramp rings the VDD bond past 2.0 V on the devices that hold the supply (the note on the supply ramp).

## Electrical characteristics

The figures come from `make signoff` of this release (`signoff run signoff/lna.toml`, as `.ci/run` ran it on a clean clone), with the four leaves extracted by Magic (capacitance only) and the coils and parents as SPICE, at the nominal bonds of 0.2 nH on RFGND and VSS and 0.5 nH on VDD and a reference of 100 uA. Min and max are taken over the four corners, and typ is tt. The limit column gives the specification's limit, or the project's own where the row is not in the specification, and "record" where a figure is recorded without a limit. IIP3 is the model's, from its two-tone run at each corner. `python3 doc/characteristics.py --write` prints these tables from that run's `build/signoff/lna/spec/values.csv`.

<!-- table characteristics: generated by python3 doc/characteristics.py --write -->
| Characteristic | Limit | Min | Typ | Max | Unit | From |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | 10 min | 12.84 | 13.23 | 13.77 | dB | extracted |
| S11, worst over the band | -7 max | -14.3 | -13.1 | -12.4 | dB | extracted |
| S22, worst over the band | -10 max | -16.8 | -16.8 | -12.7 | dB | extracted |
| noise figure, worst over the band | 4 max | 1.43 | 1.96 | 2.47 | dB | extracted |
| noise figure without the Lr tank | record | 1.46 | 2.03 | 2.61 | dB | extracted |
| Rollett K, least from 0.1 to 20 GHz | 1 min | 1.74 | 1.87 | 1.89 |  | extracted |
| \|delta\|, greatest from 0.1 to 20 GHz | 1 max | 0.994 | 0.995 | 0.995 |  | extracted |
| Rollett K, least from 20 to 60 GHz | 1 min | 1.04 | 1.04 | 1.04 |  | extracted |
| transient gain of a -40 dBm tone after power-up | 10 min | 12.8 | 13.2 | 13.8 | dB | extracted |
| output with no input after power-up, peak to peak | 1 max | 2e-07 | 2.3e-07 | 8e-07 | mV | extracted |
| supply power with the reference branch | record | 6.22 | 8.42 | 10.74 | mW | extracted |
| input 1 dB compression point | record | -8.6 | -6.8 | -6.8 | dBm | extracted |
| IIP3 | -12 min, stretch | -0.7 | 0.7 | 0.7 | dBm | model |
| fT of M1 at its bias | record | 20.1 | 23.7 | 31.1 | GHz | extracted |
| peak fT of M1 at its VDS | record | 46.3 | 57.4 | 68.7 | GHz | extracted |
| current density of M1 | record | 11.7 | 14.4 | 16.7 | uA/um | extracted |
| VDS - VDSAT of M1 | 0.15 min | 0.52 | 0.72 | 0.92 | V | extracted |
| VDS - VDSAT of M2 | 0.15 min | 0.84 | 0.86 | 0.92 | V | extracted |
| VDS - VDSAT of Mb | 0.15 min | 0.69 | 0.70 | 0.78 | V | extracted |
| supply power, 16 mismatch samples at tt | 12 max | 7.53 | | 8.99 | mW | extracted |
<!-- end of table characteristics -->

The noise figure is the standard one, with the source at 290 K at every corner. The specification bounds the supply power at the typical corner only, so the figure at ff_cold is recorded, not bound. The supply power includes the reference branch.

## Power-down

EN low puts the amplifier in power-down. ENB then opens Sref, so the reference and its source impedance no longer reach the mirror, closes Spd, which pulls the mirror and, through Rb, the gate of M1 to VSS, opens Sdiv, so that the divider draws nothing, and closes Scasb, which pulls CASB and the gate of M2 to VSS within a few nanoseconds. Sg closes from G1 to S1, so that VGS of M1 stays near zero with a tone at RFIN. HOLD, the inverse of CASB, closes the tank clamp on node X once CASB has fallen, and keeps it closed after EN rises until CASB has lifted the cascode again, because node X would otherwise float with the tank while a tone swings it. D2 and IREF then sit at VDD. Every current from the supply counts in the off current, the reference branch included. The wake bench reads it from a transient after the nodes have settled, and the wake-up time runs from EN's 50 % point to the time after which the output of a -40 dBm tone stays within 0.5 dB of its final value. The entry bench integrates the supply current for 1 us after EN falls, less the off current, and holds it to the charge of 100 ns of amplifying at the same corner, so that any power-down saves charge.

<!-- table power_down: generated by python3 doc/characteristics.py --write -->
| Characteristic | Limit | Min | Typ | Max | Unit | From |
|---|---|---|---|---|---|---|
| supply current in power-down, reference branch included | 1 max | 0.00016 | 0.003 | 0.007 | uA | extracted |
| wake-up, EN rising to S21 within 0.5 dB of its final value | 1000 max | 380 | 524 | 681 | ns | extracted |
| wake-up, EN rising to S21 within 0.1 dB of its final value | record | 524 | 718 | 924 | ns | extracted |
| S21 at 2.44 GHz in power-down | record | -49.1 | -46.6 | -44.1 | dB | extracted |
| S11 in power-down, worst over the band | record | -3.8 | -2.8 | -2.2 | dB | extracted |
| input impedance in power-down, real part, small-signal | record | 56 | 70 | 85 | ohm | extracted |
| input impedance in power-down, imaginary part, small-signal | record | 103 | 119 | 127 | ohm | extracted |
| input impedance in power-down, real part, +5 dBm | record | 58 | 73 | 88 | ohm | extracted |
| input impedance in power-down, imaginary part, +5 dBm | record | 97 | 116 | 125 | ohm | extracted |
| charge after EN falls, over that of 100 ns of amplifying | 1 max | 0.09 | 0.12 | 0.19 |  | extracted |
| supply current 0.75 to 1 us after EN falls | 1 max | 0.00016 | 0.003 | 0.007 | uA | extracted |
<!-- end of table power_down -->

In power-down the input looks into Lg, Cin and the closed Sg, and reflects most of a tone. The small-signal impedance comes from the sp bench at `enable=0`, and the impedance at +5 dBm from the fundamentals of the pad voltage and the source current in the transmit bench, both at the pad with its 150 fF. A transmitter that shares the antenna pin sees that impedance. At the four sign-off corners the off current is a few nanoamps, highest at ss_hot. It rises steeply with a fast process at 85 C, where M2 leaks with its whole width because the tank clamp holds its source at VSS. At ff and 85 C it reaches 0.49 uA at 1.62 V and 0.99 uA at 1.98 V with high passives (`signoff sim studies/crossings.toml wake --corner ff_highrc_high_hot`, the wake runs of `make crossings`, extracted layout), close enough to the 1 uA limit that mismatch can take some parts past it. No mismatch run of the off current has been made there.

When EN rises, the reference charges the 2.5 pF mirror bypass through Sref and the gate of M1 follows through Rb into Cin and its own gate capacitance. The output stays far below its final level while G1 climbs to threshold, and then settles with the time constant of Rb into Cin and Cgs1, so the wake-up is longest at ss_hot and ss_cold. EN must be driven at all times, from VSS to VDD. A 10 kohm resistor and 0.5 pF to VSS filter it on chip, a time constant of 5 ns, short against the wake-up.

### Device voltages

Every MOS of the leaves is read on all four terminals, and the largest of |VGS|, |VGD|, |VDS| and |VGB| is held to 2.0 V for the thin-oxide devices (the supply's maximum of 1.98 V and 20 mV of ripple) and to 5.0 V for Sg, a thick-oxide nfet_g5v0d10v5. Drain to body and source to body are not read. The benches read the peaks on a uniform time step of 5 ps or less, after the nodes have settled, as the note on device voltages describes.

<!-- table stress: generated by python3 doc/characteristics.py --write -->
| Characteristic | Limit | Min | Typ | Max | Unit | From |
|---|---|---|---|---|---|---|
| thin-oxide devices, -10 dBm input, amplifying | 2 max | 1.631 | 1.812 | 1.993 | V | extracted |
| thin-oxide devices, -10 dBm input, power-down | 2 max | 1.622 | 1.802 | 1.981 | V | extracted |
| thin-oxide devices, -10 dBm input, through entry and wake-up | 2 max | 1.631 | 1.812 | 1.993 | V | extracted |
| thin-oxide devices, +5 dBm input from 50 ns after EN falls | 2 max | 1.630 | 1.810 | 1.985 | V | extracted |
| thin-oxide devices, 50 ns supply ramp, VDD bond of 0 and 1 nH | 2 max | 1.988 |  | 1.988 | V | extracted |
| Sg, -10 dBm input, amplifying and power-down | 5 max | 1.65 | 1.83 | 2.00 | V | extracted |
| Sg, -10 dBm input, through entry and wake-up | 5 max | 1.65 | 1.83 | 2.00 | V | extracted |
| Sg, +5 dBm input from 50 ns after EN falls | 5 max | 1.78 | 1.97 | 2.11 | V | extracted |
<!-- end of table stress -->

## In the package

The same run gives the worst over RFGND bonds of 0.1 and 0.3 nH and over VSS bonds of 0.1 and 0.3 nH with VDD bonds of 0 and 1 nH, with the reference returned to the IP's VDD and, in the rows that say so, to the board supply:

<!-- table package: generated by python3 doc/characteristics.py --write -->
| | Limit | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | 10 min | 13.07 | 12.68 | 12.99 | 13.60 | dB |
| S11, worst over the band | -7 max | -12.92 | -12.27 | -13.24 | -14.15 | dB |
| noise figure, worst over the band | 4 max | 2.00 | 2.53 | 1.68 | 1.47 | dB |
| Rollett K, least from 0.1 to 20 GHz | 1 min | 1.42 | 1.37 | 1.38 | 1.44 |  |
| Rollett K, least from 20 to 60 GHz | 1 min | 1.03 | 1.02 | 1.02 | 1.03 |  |
| change of S21 from no VDD bond to 1 nH | 1 max | 0.37 | 0.39 | 0.40 | 0.37 | dB |
| S21 at 2.44 GHz, reference returned to the board | 10 min | 13.07 | 12.67 | 12.99 | 13.59 | dB |
| noise figure, reference returned to the board | 4 max | 2.00 | 2.53 | 1.68 | 1.47 | dB |
| Rollett K, 0.1 to 20 GHz, reference returned to the board | 1.2 min | 1.40 | 1.35 | 1.36 | 1.42 |  |
| Rollett K, 20 to 60 GHz, reference returned to the board | 1 min | 1.04 | 1.04 | 1.04 | 1.05 |  |
<!-- end of table package -->

## Reference range

The rows hold with the reference at both ends of its range at tt (same run):

<!-- table reference_range: generated by python3 doc/characteristics.py --write -->
| At tt | Limit | 80 uA | 120 uA | Unit |
|---|---|---|---|---|
| S21 at 2.44 GHz | 10 min | 12.65 | 13.67 | dB |
| S11, worst over the band | -10 max | -12.35 | -13.78 | dB |
| noise figure, worst over the band | 4 max | 2.03 | 1.90 | dB |
| Rollett K, least from 0.1 to 20 GHz | 1 min | 1.90 | 1.83 |  |
| supply power | 12 max | 7.08 | 9.72 | mW |
<!-- end of table reference_range -->

## Behavioural model

`model/lna.va` is a Verilog-A model of the amplifier for system simulation, compiled by OpenVAF (`make model`). It is instanced as `nlna rfin rfout gnd lna_model` with a `.model lna_model lna` card that holds the parameters of one corner. Its input is a series R-L-C whose resistance is noiseless. The voltage v on its capacitor drives an output current g1·v + g3·v³ into a parallel Rp-Lp-Cp tank, which couples to the output through a series Cs. One white noise current at the input, in parallel with the port, sets the noise figure, which is therefore flat over the band. Every parameter is given below in the unit that the model takes. For example, the card of ss_hot from this release's run holds a noise current of 15.6 pA/√Hz, typed as `noise_current=1.56e-11`. `make model-cards` writes a card for each corner into `build/model/cards/`, and `model/example.sp` loads one and prints the noise figure and S21 at 2.44 GHz.

The compiled model must be loaded before the circuit is read, so `pre_osdi build/model/lna.osdi` goes at the top of the deck's `.control` section, ahead of any analysis, as in `model/example.sp` (or `osdi` in a `.spiceinit`). The gnd terminal stands for the board ground. The fit was made on the whole amplifier with its nominal bonds (0.2 nH from RFGND and from VSS to board ground, 0.5 nH from the board supply to VDD), so those bonds are already in the parameters and must not be added to the test circuit again. The noise figure is the standard one, with the source at 290 K. A deck that reads it as ngspice's own figure from a noisy source resistor takes the source at the simulation temperature instead, and then differs by that temperature's ratio to 290 K in the added noise, so the source and load resistors are made noiseless (`noisy=0`) and F is taken as 1 + inoise²/(4·k·290 K·50 ohm), as the example deck does.

The sign-off's model bench fits the parameters at each corner from block runs of the extracted leaves and compares the model with the whole amplifier. The fit is described in the design note on the behavioural model. The model holds the amplifier without its pads, so the pads of 150 fF belong in the test circuit, as in the benches. Its S22 is that of the output match without the drain of M2, so S22 should be taken from the Touchstone files.

The model's parameters at each corner, from the same run (`parameters.txt` in `build/signoff/lna/spec/model/CORNER/`):

<!-- table parameters: generated by python3 doc/characteristics.py --write -->
| Parameter | Meaning | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|---|
| rin | input resistance, noiseless | 32.7 | 31.2 | 33 | 35.5 | ohm |
| lin | input inductance | 6.72e-09 | 6.78e-09 | 6.68e-09 | 6.61e-09 | H |
| cin | input capacitance | 6.51e-13 | 6.51e-13 | 6.6e-13 | 6.49e-13 | F |
| g1 | linear transconductance | 0.0395 | 0.0349 | 0.0387 | 0.0475 | A/V |
| g3 | cubic transconductance | -0.0769 | -0.0657 | -0.0911 | -0.133 | A/V³ |
| rp | output tank resistance | 196 | 228 | 211 | 168 | ohm |
| lp | output tank inductance | 5.43e-09 | 5.44e-09 | 5.43e-09 | 5.41e-09 | H |
| cp | output tank capacitance | 0 | 0 | 0 | 0 | F |
| cs | output series capacitance | 9.33e-13 | 1.05e-12 | 1.05e-12 | 8.28e-13 | F |
| noise_current | noise current density in parallel with the input | 1.34e-11 | 1.56e-11 | 1.2e-11 | 1.11e-11 | A/√Hz |
<!-- end of table parameters -->

The output block is the match alone, which holds no capacitance of its own at D2, so cp comes out at zero. The drain capacitance of M2 acts through the current into the match, which g1 holds. Against the whole amplifier's transistors, the same run gives:

<!-- table agreement: generated by python3 doc/characteristics.py --write -->
| | Limit | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|---|
| \|S21 of the model - S21 of the transistors\| at 2.44 GHz | 1 max | 0.02 | 0.02 | 0.02 | 0.02 | dB |
| \|worst S11 of the model - that of the transistors\| | 1 max | 0.17 | 0.15 | 0.14 | 0.18 | dB |
| \|noise figure of the model - that of the transistors\|, greatest | 0.3 max | 0.02 | 0.03 | 0.02 | 0.01 | dB |
| \|gain compression of the model - that of the transistors\|, to 1 dB | 0.2 max | 0.21 | 0.21 | 0.37 | 0.24 | dB |
<!-- end of table agreement -->

The model's IIP3 is a cubic fitted to single-tone compression, and at tt it lies 1.13 dB above a two-tone run of the transistors at -30 dBm a tone (+0.76 against -0.37 dBm, `make two-tone NETLIST=--schematic`, schematic, on the design of the fourth release; the target was not run again on this release). The transistors' IIP3 is the figure to design with. The transistors also compress less than the cubic at -10 dBm, by 0.21 to 0.37 dB in this release's run, so the model is pessimistic there (the note on the behavioural model).

## Typical characteristics

The curves come from the run folders of `make signoff` (extracted layout) and are drawn by `doc/plots.py` (`make plots`).

![S21, S11 and S22 against frequency at every corner, generated by doc/plots.py](images/s_parameters.png)

![Noise figure over the band with and without the Lr tank, generated by doc/plots.py](images/noise_figure.png)

![Rollett K from 0.1 to 60 GHz, generated by doc/plots.py](images/stability.png)

![Gain compression of the transistors and of the model, generated by doc/plots.py](images/compression.png)

The compression curves are those of the front end driving the output match (the model bench's compression transient), with the gain change taken relative to the -40 dBm step.

## Layout

The IP is delivered as four leaf cells, each drawn by its own script in `layout/` from the PDK's device generators, with a LEF abstract written by `make layout`. Each is clean in DRC, matches its schematic in LVS and passes the LEF check in its own configuration (`signoff run signoff/LEAF.toml`), and the amplifier's rows are simulated on all four extracted together. The sizes are those of the LEF abstracts, and the areas those of the sign-off runs, which take the GDS bounding box with the tap implant 0.125 um past the substrate ring.

| Leaf | Width | Height | Area | Ports, in order |
|---|---|---|---|---|
| `lna_core` | 225.25 um | 102.86 um | 23251 um² | IN, S1, X, T, D2, CASB, IREF, ENB, HOLD, VSS |
| `cascode_bias` | 131.84 um | 99.22 um | 13139 um² | VDD, CASB, EN, ENB, HOLD, VSS |
| `output_match` | 33.76 um | 27.10 um | 915 um² | VDD, D2, RFOUT, VSS |
| `supply_decap` | 249.42 um | 260.80 um | 65049 um² | VDD, VSS |
| all four | | | 102354 um² | |

The leaves are placed as below, with the bias leaf and the output match 10 um above the core, each over the core's ports that it meets, and the decap 10 um left of the bias leaf. The coils lie outside this floorplan. Drawing the whole IP as one macro, with its routes and a top-level LVS, is not part of this release.

![The four leaves in their floorplan, generated by layout/plot.py (make layout-plot) from build/layout/*.gds](images/floorplan.png)

`cells/lna.spice` keeps the routes between the leaves and to the coils as capacitance estimates, each the allowance for a route of 2 um wide metal 3 over substrate at 0.107 fF/um (12.37 aF/um² and 40.99 aF/um an edge):

| Route | In the floorplan | Estimate | Allowance |
|---|---|---|---|
| CASB, bias leaf to core | 10 um, ports aligned | 3 fF | 28 um |
| ENB, bias leaf to core | about 18 um | 5 fF | 47 um |
| HOLD, bias leaf to core | about 19 um | 5 fF | 47 um |
| D2, core to output match and Ld | 10 um to the match, the rest to the coil | 10 fF | 94 um |
| IN to Lg | to the coil | 10 fF | 94 um |
| S1 to Ls | to the coil | 5 fF | 47 um |
| X to Lr | to the coil | 10 fF | 94 um |
| T to Lr | to the coil | 5 fF | 47 um |

The 150 pH of the CASB route, the gate resistance of M1 (1.9 ohm, ahead of the IN port) and the resistance of the S1 strap (0.21 ohm) stay in `cells/lna.spice` as estimates from the drawn geometry, because the extraction gives capacitance only.

## Touchstone data

`make touchstone` writes `build/touchstone/cacao_tank_CORNER.s2p` for each corner, from 0.1 to 60 GHz in 100 MHz steps with the band in 0.5 MHz steps, referred to 50 ohm at the pads (extracted layout, nominal bonds). Each file's comment line names its corner and run.

## Changes from the 11 GHz design

The interstage tank comes from a published single-stage cascode LNA at 11 GHz in 0.18 um CMOS, excerpted in the lecture "Passive Devices" of the course Advanced ICs for Communications (slide "Inductance: Post Layout", the paper's figure 2, sections III, IV.B and V). It is carried here to 2.44 GHz in SKY130.

| | 11 GHz design | cacao-tank | Reason |
|---|---|---|---|
| M1 and M2 | 57 × 2 um at 0.18 um | 90 fingers of 3.5 um (315 um) at 0.15 um | At a quarter of the carrier the gate must be wider, so that its capacitance sets a moderate input Q with Lg of a few nH. |
| bias of M1 | near the peak fT of 52 GHz, backed off slightly (gate at 1.05 V) | 14.6 uA/um, fT of 24.0 GHz against a peak of 57.4 GHz at 294 uA/um (ft bench, tt) | At 2.44 GHz an fT of about ten times the carrier keeps the noise figure near 2 dB, and the peak would take some 90 mA in this width, far beyond the 12 mW of supply power. |
| Lg | 1 nH | 7 nH | Resonates the input at 2.44 GHz, centred on the extracted leaves. |
| Ls | 250 pH | 0.45 nH, plus the 0.2 nH of the RFGND bond | Sets the real part of the input impedance with the lower fT, the loss of Lg and the gate resistance. |
| Lr | 1.11 nH | 6 nH | Resonates the 0.76 pF of node X at 2.44 GHz. |
| Cr | a coupling capacitor | 10.1 pF (six MIM units) | Blocks DC and places the series resonance with Lr near 0.65 GHz, well below the band. |
| gate of M2 | 10 ohm for an estimated 150 pH | 10 ohm for the same 150 pH, a 2.5 pF bypass at the gate and 12 ohm to the fingers | The wider M2 resonated with the 150 pH near 20 GHz (K of 0.54 at tt, `make study-first_gate_loop`, schematic), so the gate is held by a local bypass and the route behind it is damped. |
| output | Ld 837 pH, matched to 50 ohm | Ld 5.2 nH at resonance with Cout 0.88 pF, loaded by 240 ohm | The de-Q resistor sets S21 near 13.5 dB, loads the output for stability and holds S22 over the corners, and the low resistance at D2 keeps the swing of a large input within the devices' 2.0 V. |
| supply | not given | 79 pF through 1.3 ohm from VDD to VSS | Holds K and S21 on VSS bonds of 0.1 to 0.3 nH and VDD bonds up to 1 nH. |

The tank lowers the noise figure by only 0.03 to 0.13 dB here (the two noise figure rows above), because at 2.44 GHz the capacitance of node X takes a small share of the signal current, and the output resistance of M1 loads node X more than the tank does.
