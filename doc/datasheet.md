# cacao-tank 2.4 GHz low-noise amplifier

cacao-tank is the receive front end of a wireless microcontroller for the 2.400 to 2.4835 GHz band. It is hard IP in SKY130, built from nfet_01v8 devices, the PDK's MIM capacitors and poly resistors, and lumped coils with a Q of 10 at 2.44 GHz that lie outside the drawn core. M1 is an inductively degenerated common-source device, matched to 50 ohm by Lg and Ls, and M2 is its common-gate cascode. A series Lr-Cr branch from the drain of M1 (node X) to ground resonates the capacitance of node X at the carrier, so that node X takes no signal current and the noise of M2 is suppressed. An L-C network, tuned to resonance and loaded by a de-Q resistor, couples the drain of M2 to the 50 ohm output. A current mirror fed from IREF biases M1, a resistive divider biases the gate of M2, and a damped decap from VDD to VSS keeps the amplifier stable and its gain steady on its supply bonds.

Every figure in this datasheet names the run that made it and says whether it comes from the extracted layout (the drawn core extracted by Magic with the other cells as SPICE), the schematic, or the behavioural model.

## Block diagram

```
                   VDD -----------+-------------------------+
                                  |                         |
                             Ld || Rload              supply_decap
                                  |                  (79 pF, 1.3 ohm)
                     D2 ----------+---- Cout -- RFOUT        |
                                  M2 -- Rg2 -- bypass -- Rdeq -- 150 pH -- CASB
                                  |              |                (cascode_bias: Sdiv, divider)
                                  |            Cbyp -- VSS
                     X  ----------+---- Lr ---- Cr ---- VSS
                                  |
   RFIN -- Lg -- Cin -- Rgate -- G1 M1
                                 |  |
                                 Rb S1 -- Ls -- RFGND
                                 |
   IREF -- Sref -------------- mirror -- Mb (diode), Spd to VSS

   EN -- inverter (cascode_bias) -- ENB, the gate of Sref, Spd and Sdiv
```

| Block | Cell | Contents |
|---|---|---|
| input match | `lna_front` in `cells/lna.spice` | Lg 8 nH, Cin 5.0 pF (three MIM units), Ls 0.55 nH |
| core (drawn) | `lna_core` | M1 and M2 (90 fingers of 3.5 um at 0.15 um), Cr 10.1 pF, Mb (1:45), Rb, the M2 gate bypass (2.5 pF) with Rdeq 10 ohm and Rg2 12 ohm, Sref and Spd |
| interstage tank | `lna_front` | Lr 6 nH, with Cr in the core, and a 40 um nfet that clamps node X to VSS in power-down |
| cascode gate bias | `cascode_bias` | poly divider to 0.94 VDD with Sdiv at VDD, 10.1 pF bypass, the enable inverter with 10 kohm and 0.5 pF on EN and 1 pF on ENB |
| output match | `output_match` | Ld 5.2 nH, Rload 240 ohm, Cout 0.88 pF |
| supply decoupling | `supply_decap` | 79 pF of MIM through 1.3 ohm |

## Ports

| Port | Direction | Function | Range |
|---|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip by Cin | 2.400 to 2.4835 GHz |
| RFOUT | output | 50 ohm RF output, DC-blocked on chip by Cout | |
| VDD | supply | supply of the amplifier and its bias | 1.62 to 1.98 V |
| VSS | ground | ground of every block except the source return of M1 | |
| RFGND | ground | source return of M1 through Ls | |
| IREF | input | bias reference current, sunk into the mirror through Sref | 80 to 120 uA, from a source that holds its current with 0.37 V across it |
| EN | input | enable, 1.8 V CMOS level, high to amplify and low for power-down | VSS to VDD, always driven (no pull on chip) |

| Bond | Nominal | Allowed range | Bench parameter |
|---|---|---|---|
| RFGND to board ground | 0.2 nH, Q of 10 | 0.1 to 0.3 nH | `return_inductance` |
| VSS to board ground | 0.2 nH, 0.3 ohm a nH | 0.1 to 0.3 nH | `vss_bond` |
| VDD from the board supply | 0.5 nH, 0.3 ohm a nH | 0 to 1 nH | `vdd_bond` |

The inductance from RFGND to the board ground adds to Ls in the degeneration of M1, so the input match depends on it. That calls for several parallel down-bonds or a bump. VSS also needs a short bond, because the gate bypass of M2 returns to it. The supply decap returns the RF current of Ld to VSS, so a long VDD bond moves S21 by less than 1 dB.

The reference source's impedance (100 kohm in parallel with 1 pF in the benches) may return to the IP's VDD or to the board supply ahead of the VDD bond. The on-resistance of Sref keeps that line off the mirror bypass at RF, so the amplifier's stability does not depend on where it returns. The source sees IREF at up to VDD - 0.37 V (ss_cold) while amplifying, and it must not drive IREF above its own supply in power-down, when Sref is open.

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

The characteristics hold at the four sign-off corners:

| Corner | Process | VDD | Temperature | Poly resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

## Absolute maximum ratings

<!-- absolute maximum -->

## Electrical characteristics

The figures come from `make signoff` of this release (`signoff run signoff/lna.toml`), with the drawn core extracted by Magic (capacitance only) and the other cells as SPICE, at the nominal bonds of 0.2 nH on RFGND and VSS and 0.5 nH on VDD and a reference of 100 uA. Min and max are taken over the four corners, and typ is tt. The limit column gives the specification's limit, or the project's own where the row is not in the specification, and "record" where a figure is recorded without a limit. IIP3 is the model's, from its two-tone run at each corner. `python3 doc/characteristics.py --write` prints these tables from that run's `build/signoff/lna/spec/values.csv`.

<!-- table characteristics: generated by python3 doc/characteristics.py --write -->
<!-- end of table characteristics -->

The noise figure is the standard one, with the source at 290 K at every corner. The specification bounds the supply power at the typical corner only, so the figure at ff_cold is recorded, not bound. The supply power includes the reference branch.

## Power-down

EN low opens Sref, so the reference and its source impedance no longer reach the mirror, closes Spd, which pulls the mirror and, through Rb, the gate of M1 to VSS, and opens Sdiv, so that the divider draws nothing and CASB and node X fall to VSS. D2 and IREF then sit at VDD. Every current from the supply counts in the off current, the reference branch included. The wake bench reads it from a transient after the nodes have settled, and the wake-up time runs from EN's 50 % point to the time after which the output of a -40 dBm tone stays within 0.5 dB of its final value.

<!-- table power_down: generated by python3 doc/characteristics.py --write -->
<!-- end of table power_down -->

<!-- wake-up -->

## In the package

The same run gives the worst over RFGND bonds of 0.1 and 0.3 nH and over VSS bonds of 0.1 and 0.3 nH with VDD bonds of 0 and 1 nH, with the reference returned to the IP's VDD and, in the rows that say so, to the board supply:

<!-- table package: generated by python3 doc/characteristics.py --write -->
<!-- end of table package -->

## Reference range

The rows hold with the reference at both ends of its range at tt (same run):

<!-- table reference_range: generated by python3 doc/characteristics.py --write -->
<!-- end of table reference_range -->

## Behavioural model

`model/lna.va` is a Verilog-A model of the amplifier for system simulation, compiled by OpenVAF (`make model`) and loaded into ngspice with `pre_osdi` or `osdi`. It is instanced as `nlna rfin rfout gnd lna_model` with a `.model lna_model lna` card that holds the parameters of one corner. Its input is a series R-L-C whose resistance is noiseless. The voltage v on its capacitor drives an output current g1·v + g3·v³ into a parallel Rp-Lp-Cp tank, which couples to the output through a series Cs. One white noise current at the input, in parallel with the port, sets the noise figure, which is therefore flat over the band. Every parameter is given below in the unit that the model takes, so the noise current of 14 pA/√Hz is typed as `noise_current=14e-12`. `make model-cards` writes a card for each corner into `build/model/cards/`, and `model/example.sp` loads one and prints the noise figure and S21 at 2.44 GHz.

The sign-off's model bench fits the parameters at each corner from block runs of the extracted core and compares the model with the whole amplifier. The fit is described in the design note on the behavioural model. The model holds the amplifier without its pads, so the pads of 150 fF belong in the test circuit, as in the benches. Its S22 is that of the output match without the drain of M2, so S22 should be taken from the Touchstone files.

The model's parameters at each corner, from the same run (`parameters.txt` in `build/signoff/lna/spec/model/CORNER/`):

<!-- table parameters: generated by python3 doc/characteristics.py --write -->
<!-- end of table parameters -->

The output block is the match alone, which holds no capacitance of its own at D2, so cp comes out at zero. The drain capacitance of M2 acts through the current into the match, which g1 holds. Against the whole amplifier's transistors, the same run gives:

<!-- table agreement: generated by python3 doc/characteristics.py --write -->
<!-- end of table agreement -->

<!-- two-tone -->

## Typical characteristics

The curves come from the run folders of `make signoff` (extracted layout) and are drawn by `doc/plots.py` (`make plots`).

![S21, S11 and S22 against frequency at every corner, generated by doc/plots.py](images/s_parameters.png)

![Noise figure over the band with and without the Lr tank, generated by doc/plots.py](images/noise_figure.png)

![Rollett K from 0.1 to 60 GHz, generated by doc/plots.py](images/stability.png)

![Gain compression of the transistors and of the model, generated by doc/plots.py](images/compression.png)

The compression curves are those of the front end driving the output match (the model bench's compression transient), with the gain change taken relative to the -40 dBm step.

## Layout

The drawn core (`lna_core`) measures 225.5 by 71.9 um (16200 um²) and holds M1, M2, Cr, the mirror, Rb, the gate bypass of M2 and its resistors. The coils, Cin, the cascode divider, the output match and the supply decap lie outside it. It is drawn by `layout/lna_core.tcl` from the PDK's device generators, and `signoff run signoff/lna_core.toml` finds it clean in DRC and matched in LVS.

![Drawn core, generated by make layout-plot from build/layout/lna_core.gds](images/lna_core_layout.png)

## Touchstone data

`make touchstone` writes `build/touchstone/cacao_tank_CORNER.s2p` for each corner, from 0.1 to 60 GHz in 100 MHz steps with the band in 0.5 MHz steps, referred to 50 ohm at the pads (extracted layout, nominal bonds). Each file's comment line names its corner and run.

## Changes from the 11 GHz design

The interstage tank comes from a published single-stage cascode LNA at 11 GHz in 0.18 um CMOS, excerpted in the lecture "Passive Devices" of the course Advanced ICs for Communications (slide "Inductance: Post Layout", the paper's figure 2, sections III, IV.B and V). It is carried here to 2.44 GHz in SKY130.

| | 11 GHz design | cacao-tank | Reason |
|---|---|---|---|
| M1 and M2 | 57 × 2 um at 0.18 um | 90 fingers of 3.5 um (315 um) at 0.15 um | At a quarter of the carrier the gate must be wider, so that its capacitance sets a moderate input Q with Lg of a few nH. |
| bias of M1 | near the peak fT of 52 GHz, backed off slightly (gate at 1.05 V) | 14.6 uA/um, fT of 24.0 GHz against a peak of 57.4 GHz at 294 uA/um (ft bench, tt) | At 2.44 GHz an fT of about ten times the carrier keeps the noise figure near 2 dB, and the peak would take some 90 mA in this width, far beyond the 12 mW of supply power. |
| Lg | 1 nH | 8 nH | Resonates the input at 2.44 GHz, centred on the extracted core. |
| Ls | 250 pH | 0.55 nH, plus the 0.2 nH of the RFGND bond | Sets the real part of the input impedance with the lower fT, the loss of Lg and the gate resistance. |
| Lr | 1.11 nH | 6 nH | Resonates the 0.76 pF of node X at 2.44 GHz. |
| Cr | a coupling capacitor | 10.1 pF (six MIM units) | Blocks DC and places the series resonance with Lr near 0.65 GHz, well below the band. |
| gate of M2 | 10 ohm for an estimated 150 pH | 10 ohm for the same 150 pH, a 2.5 pF bypass at the gate and 12 ohm to the fingers | The wider M2 resonated with the 150 pH near 20 GHz (K of 0.54 at tt, `make study-first_gate_loop`, schematic), so the gate is held by a local bypass and the route behind it is damped. |
| output | Ld 837 pH, matched to 50 ohm | Ld 5.2 nH at resonance with Cout 0.88 pF, loaded by 240 ohm | The de-Q resistor sets S21 near 13.5 dB, loads the output for stability and holds S22 over the corners, and the low resistance at D2 keeps the swing of a large input within the devices' 2.0 V. |
| supply | not given | 79 pF through 1.3 ohm from VDD to VSS | Holds K and S21 on VSS bonds of 0.1 to 0.3 nH and VDD bonds up to 1 nH. |

The tank lowers the noise figure by only 0.03 to 0.13 dB here (the two noise figure rows above), because at 2.44 GHz the capacitance of node X takes a small share of the signal current, and the output resistance of M1 loads node X more than the tank does.
