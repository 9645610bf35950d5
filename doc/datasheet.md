# cacao-tank 2.4 GHz low-noise amplifier

cacao-tank is the receive front end of a wireless microcontroller for the 2.400 to 2.4835 GHz band. It is hard IP in SKY130, built from nfet_01v8 devices, the PDK's MIM capacitors and poly resistors, and lumped coils with a Q of 10 at 2.44 GHz that lie outside the drawn core. M1 is an inductively degenerated common-source device, matched to 50 ohm by Lg and Ls, and M2 is its common-gate cascode. A series Lr-Cr branch from the drain of M1 (node X) to ground resonates the capacitance of node X at the carrier, so that node X takes no signal current and the noise of M2 is suppressed. An L-C network, tuned to resonance and loaded by a de-Q resistor, couples the drain of M2 to the 50 ohm output. A current mirror fed from IREF biases M1, a resistive divider biases the gate of M2, and a damped decap from VDD to VSS keeps the amplifier stable and its gain steady on its supply bonds.

Every figure in this datasheet names the run that made it and says whether it comes from the extracted layout (the drawn core extracted by Magic with the other cells as SPICE), the schematic, or the behavioural model.

## Block diagram

```
                   VDD -----------+-------------------------+
                                  |                         |
                             Ld || Rload              supply_decap
                                  |                  (79 pF, 3.3 ohm)
                     D2 ----------+---- Cout -- RFOUT        |
                                  M2 -- Rg2 -- bypass -- Rdeq -- 150 pH -- CASB
                                  |              |                     (cascode_bias)
                                  |            Cbyp -- VSS
                     X  ----------+---- Lr ---- Cr ---- VSS
                                  |
   RFIN -- Lg -- Cin -- Rgate -- G1 M1
                                 |  |
   IREF -- Mb (diode) -- Rb -----+  S1 -- Ls -- RFGND
```

| Block | Cell | Contents |
|---|---|---|
| input match | `lna_front` in `cells/lna.spice` | Lg 8.6 nH, Cin 5.0 pF (three MIM units), Ls 0.5 nH |
| core (drawn) | `lna_core` | M1 and M2 (90 fingers of 3.5 um at 0.15 um), Cr 10.1 pF, Mb (1:45), Rb, the M2 gate bypass (2.5 pF) with Rdeq 10 ohm and Rg2 12 ohm |
| interstage tank | `lna_front` | Lr 6 nH, with Cr in the core |
| cascode gate bias | `cascode_bias` | poly divider to 0.94 VDD, 10.1 pF bypass |
| output match | `output_match` | Ld 6 nH, Rload 300 ohm, Cout 0.65 pF |
| supply decoupling | `supply_decap` | 79 pF of MIM through 3.3 ohm |

## Ports

| Port | Direction | Function | Range |
|---|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip by Cin | 2.400 to 2.4835 GHz |
| RFOUT | output | 50 ohm RF output, DC-blocked on chip by Cout | |
| VDD | supply | supply of the amplifier and its bias | 1.62 to 1.98 V, bonded through 0 to 1 nH |
| VSS | ground | ground of every block except the source return of M1 | bonded through 0.1 to 0.3 nH |
| RFGND | ground | source return of M1 through Ls | bonded on its own through 0.1 to 0.3 nH |
| IREF | input | bias reference current, sunk into the mirror | 100 uA from VDD with a source impedance of 100 kohm in parallel with 1 pF |

The inductance from RFGND to the board ground adds to Ls in the degeneration of M1, so the input match depends on it. That calls for several parallel down-bonds or a bump, because one ordinary bond wire of about 1 nH gives only -10.4 dB of S11 and 10.96 dB of S21 at tt (`signoff sim signoff/lna.toml sp --corner tt --at return_inductance=1n`, extracted layout). VSS also needs a short bond, because the gate bypass of M2 returns to it. The supply decap returns the RF current of Ld to VSS, so a long VDD bond moves S21 by less than 1 dB.

About 112 uA of the reference reaches the mirror at tt, because the source resistance of 100 kohm adds the current of the mirror's gate voltage. The benches include the reference branch in the supply power.

The IP contains no ESD protection, and RFIN, the node between Lg and Cin, and RFOUT have no DC path on chip. The pad ring must clamp RFIN, RFOUT, IREF and VDD and set the DC level of RFIN and RFOUT. A clamp's capacitance at RFIN adds to the 150 fF of pad that the characteristics below assume, and the input match must then absorb it.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| junction temperature | -40 | 27 | 85 | C |
| reference current at IREF | | 100 | | uA |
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

@@CHARACTERISTICS@@

## Behavioural model

`model/lna.va` is a Verilog-A model of the amplifier for system simulation, compiled by OpenVAF (`make model`) and loaded into ngspice with `pre_osdi` or `osdi`. It is instanced as `nlna rfin rfout gnd lna_model` with a `.model lna_model lna` card that holds the parameters of one corner. Its input is a series R-L-C whose resistance is noiseless. The voltage v on its capacitor drives an output current g1·v + g3·v³ into a parallel Rp-Lp-Cp tank, which couples to the output through a series Cs. One white noise current at the input, in parallel with the port, sets the noise figure, which is therefore flat over the band.

The sign-off's model bench fits the parameters at each corner from block runs of the extracted core and compares the model with the whole amplifier. The fit is described in the design note on the behavioural model. The model holds the amplifier without its pads, so the pads of 150 fF belong in the test circuit, as in the benches. Its S22 is that of the output match without the drain of M2, so S22 should be taken from the Touchstone files.

@@MODEL@@

At tt the model's IIP3 is 1.08 dB above that of a two-tone run of the transistors at -30 dBm a tone (+0.47 against -0.61 dBm, `make two-tone`, extracted layout), though its compression follows the transistors' within 0.08 dB up to -10 dBm. The model therefore gives third-order products about 2 dB lower than the transistors do.

## Typical characteristics

The curves come from the run folders of `make signoff` (extracted layout) and are drawn by `doc/plots.py` (`make plots`).

![S21, S11 and S22 against frequency at every corner, generated by doc/plots.py](images/s_parameters.png)

![Noise figure over the band with and without the Lr tank, generated by doc/plots.py](images/noise_figure.png)

![Rollett K from 0.1 to 60 GHz, generated by doc/plots.py](images/stability.png)

![Gain compression of the transistors and of the model, generated by doc/plots.py](images/compression.png)

The compression curves are those of the front end driving the output match (the model bench's compression transient), with the gain change taken relative to the -40 dBm step.

## Layout

The drawn core (`lna_core`) measures @@CORE_SIZE@@ and holds M1, M2, Cr, the mirror, Rb, the gate bypass of M2 and its resistors. The coils, Cin, the cascode divider, the output match and the supply decap lie outside it. It is drawn by `layout/lna_core.tcl` from the PDK's device generators, and `signoff run signoff/lna_core.toml` finds it clean in DRC and matched in LVS.

![Drawn core, generated by make layout-plot from build/layout/lna_core.gds](images/lna_core_layout.png)

## Touchstone data

`make touchstone` writes `build/touchstone/cacao_tank_CORNER.s2p` for each corner, from 0.1 to 60 GHz in 100 MHz steps with the band in 0.5 MHz steps, referred to 50 ohm at the pads (extracted layout, nominal bonds). Each file's comment line names its corner and run.

## Changes from the 11 GHz design

The interstage tank comes from a published single-stage cascode LNA at 11 GHz in 0.18 um CMOS, excerpted in the lecture "Passive Devices" of the course Advanced ICs for Communications (slide "Inductance: Post Layout", the paper's figure 2, sections III, IV.B and V). It is carried here to 2.44 GHz in SKY130.

| | 11 GHz design | cacao-tank | Reason |
|---|---|---|---|
| M1 and M2 | 57 × 2 um at 0.18 um | 90 fingers of 3.5 um (315 um) at 0.15 um | At a quarter of the carrier the gate must be wider, so that its capacitance sets a moderate input Q with Lg of a few nH. |
| bias of M1 | near the peak fT of 52 GHz, backed off slightly (gate at 1.05 V) | @@BIAS@@ | At 2.44 GHz an fT of about ten times the carrier keeps the noise figure near 2 dB, and the peak would take some 90 mA in this width, far beyond the 12 mW of supply power. |
| Lg | 1 nH | 8.6 nH | Resonates the input at 2.44 GHz, centred on the extracted core. |
| Ls | 250 pH | 0.5 nH, plus the 0.2 nH of the RFGND bond | Sets the real part of the input impedance with the lower fT, the loss of Lg and the gate resistance. |
| Lr | 1.11 nH | 6 nH | Resonates the 0.76 pF of node X at 2.44 GHz. |
| Cr | a coupling capacitor | 10.1 pF (six MIM units) | Blocks DC and places the series resonance with Lr near 0.65 GHz, well below the band. |
| gate of M2 | 10 ohm for an estimated 150 pH | 10 ohm for the same 150 pH, a 2.5 pF bypass at the gate and 12 ohm to the fingers | The wider M2 resonated with the 150 pH near 20 GHz (K of 0.54 at tt, `make study-first_gate_loop`, schematic), so the gate is held by a local bypass and the route behind it is damped. |
| output | Ld 837 pH, matched to 50 ohm | Ld 6 nH at resonance with Cout 0.65 pF, loaded by 300 ohm | The de-Q resistor sets S21 near 14.5 dB, so that the input limits the linearity, and loads the output for stability. |
| supply | not given | 79 pF through 3.3 ohm from VDD to VSS | Holds K and S21 on VSS bonds of 0.1 to 0.3 nH and VDD bonds up to 1 nH. |

The tank's benefit is smaller at 2.44 GHz than at 11 GHz, because the capacitance of node X loads it less at the lower carrier. The noise figure without the tank is in the characteristics above.
