# cacao-tank

cacao-tank is the 2.4 GHz low-noise amplifier at the receive input of a wireless microcontroller. It is hard IP in SKY130, built from nfet_01v8, the kit's MIM capacitors and poly resistors, and lumped coils with a Q of 10 at 2.44 GHz. M1 is an inductively degenerated common-source device matched to 50 ohm by Lg, and M2 is its common-gate cascode. A series Lr-Cr branch from the drain of M1 (node X) to ground parallel-resonates the capacitance of node X at the carrier, so that node X takes no signal current and the noise of M2 is suppressed. An L-C network couples the drain of M2 to the 50 ohm output.

This release holds the whole amplifier as hand-written SPICE, simulated as transistors at every corner. The core is not drawn yet, so every figure below comes from the schematic with estimated wire loads.

```
                                  VDD
                                   |
                                   Ld                  cascode_bias
                                   |                        | CASB
                                   |                      150 pH
                       D2 ---------+---- Cout -- RFOUT      |
                                   M2 -- Rg2 -- G2 -- Rdeq -+
                                   |            |
                                   |           Cg2 -- VSS
                                   |
                       X  ---------+---- Lr ---- Cr ---- VSS
                                   |
   RFIN -- Cin -- Lg -- Rgate -- G1 M1
                                 |  |
   IREF -- Mb (diode) -- Rb -----+  S1 -- Ls -- RFGND
```

## Results

Every figure comes from the schematic, in the run `signoff run signoff/lna.toml` (signoff 1.6c) of this release, whose verdict is SIGNOFF OPEN: every binding row is met except model_s21_error_db, whose bench comes with the model. Rows marked as the project's own are not in the specification. They hold stability above 20 GHz, DC headroom, and the RFGND return range that the input match needs.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 10 min | 16.11 | 15.91 | 16.57 | 16.61 |
| S11 over the band, typical (dB) | -10 max | -20.38 | | | |
| S11 over the band (dB) | -7 max | -20.38 | -19.85 | -23.36 | -19.22 |
| noise figure over the band (dB) | 4.0 max | 2.16 | 2.57 | 1.78 | 1.70 |
| noise figure, stretch (dB) | 3.5 max | 2.16 | 2.57 | 1.78 | 1.70 |
| noise figure without the Lr tank (dB) | record | 2.23 | 2.69 | 1.84 | 1.73 |
| Rollett K, 0.1 to 20 GHz | 1 min | 2.51 | 2.95 | 2.83 | 2.09 |
| \|delta\|, 0.1 to 20 GHz | 1 max | 0.995 | 0.996 | 0.995 | 0.995 |
| supply power (mW) | 12 max | 8.89 | | | |
| supply power, 16 mismatch samples, worst (mW) | 12 max | 9.37 | | | |
| supply power, record (mW) | record | 8.89 | 7.38 | 6.80 | 11.21 |
| transient gain of a -40 dBm tone after power-up, typical (dB) | 10 min | 16.10 | | | |
| transient gain of a -40 dBm tone after power-up (dB) | 10 min | 16.10 | 15.90 | 16.57 | 16.60 |
| idle output, peak to peak (mV) | 1 max | 1.3e-8 | 1.7e-7 | 1.2e-7 | 3.8e-10 |
| model S21 error (dB) | 1 max | not built | | | |
| model IIP3, stretch (dBm) | -12 min | not built | | | |
| Rollett K, 20 to 60 GHz (own) | 1 min | 15.5 | 22.1 | 19.1 | 9.52 |
| \|delta\|, 20 to 60 GHz (own) | 1 max | 0.936 | 0.927 | 0.928 | 0.945 |
| VDS - VDSAT of M1 (V, own) | 0.15 min | 0.714 | 0.519 | 0.517 | 0.916 |
| VDS - VDSAT of M2 (V, own) | 0.15 min | 0.877 | 0.847 | 0.929 | 0.902 |
| VDS - VDSAT of Mb (V, own) | 0.15 min | 0.702 | 0.691 | 0.778 | 0.716 |

The RFGND rows run S21, S11, the noise figure, K and delta with a return of 0.1 nH and of 0.3 nH at every corner. Their worst figures are 15.19 dB of S21 (ss_hot, 0.3 nH), -17.30 dB of S11 at tt and -15.65 dB at any corner (ff_cold, 0.3 nH), 2.58 dB of noise figure (ss_hot, 0.3 nH), a K of 2.00 (ff_cold, 0.1 nH) and a delta of 0.996. The mirror's 16 mismatch samples at tt span 8.07 to 9.37 mW, with a sigma of 0.46 mW.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC-blocked on chip by Cin |
| RFOUT | output | 50 ohm RF output, DC-blocked on chip by Cout |
| VDD | supply | 1.8 V nominal, 1.62 to 1.98 V |
| VSS | ground | ground of every block except the source return of M1 |
| RFGND | ground | source return of M1 through Ls, bonded on its own |
| IREF | input | bias reference current, 100 uA nominal, sunk into the mirror |

The input match depends on the inductance from RFGND to the board ground, because it adds to Ls in the degeneration of M1. The assembly must give RFGND a return of 0.2 nH, and anywhere from 0.1 to 0.3 nH is allowed. That calls for several parallel down-bonds or a bump. A single ordinary bond wire of about 1 nH is outside the range. With it, the sp bench gives -8.1 dB of S11 and 11.2 dB of S21 at tt (`signoff sim signoff/lna.toml sp --corner tt --at return_inductance=1n`, schematic), so S11 misses the specification.

The reference at IREF is 100 uA from VDD with 100 kohm and 1 pF of source impedance, so about 112 uA reaches the mirror at tt. The benches include that current in the supply power.

## Corners

| Corner | Process | VDD | Temperature | Poly resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

## Benches

Each bench is a plain ngspice deck in `benches/`, with 50 ohm ports at the pads, 150 fF on each pad, and the RFGND return of `benches/environment.spice`. The Python package `rfmeasure` reads the ASCII rawfiles that a deck writes and prints its figures. It refuses a missing, truncated or garbled file, a sweep that does not cover its range, and an unsettled power waveform.

| Bench | Analysis | Prints |
|---|---|---|
| sp | operating point, .sp from 0.1 to 60 GHz in 100 MHz steps and over the band in 0.5 MHz steps | v_x, headroom_m1_v, headroom_m2_v, headroom_mb_v, s21_db, s11_band_db, k_min, delta_max, k_min_60ghz, delta_max_60ghz |
| noise | .noise over the band, source and load noiseless | nf_band_db |
| noise_no_tank | as noise, with Lr opened by 1 Tohm in series | nf_band_db |
| power | 100 ns ramp of VDD and the reference, then two 100 ns windows from 1.6 us | power_mw, i_m1_ma, v_x |
| tran | the same power-up, a 20 ns idle window from 1.6 us with 2 ps steps, then a -40 dBm tone at 2.44 GHz | idle_mv, gain_db |

The noise figure is the standard one, F = 1 + inoise²/(4·k·290 K·50 ohm), with the source taken at 290 K at every corner. The transient gain is 20·log10(2·Vout/Vsource) from least-squares fits at 2.44 GHz over 48 whole cycles.

## Use

`make test` runs the tests of `rfmeasure` and of the kit facts that the design rests on. `make signoff` runs `signoff run` on every configuration in `signoff/`. `make gate-route` sweeps the inductance of the M2 gate route on a patched copy, as recorded in the note on the cascode gate route. `.ci/run` installs the Python packages, runs both make targets, and prints `signoff/pending`.

The sign-off is the command `signoff`, which the project needs and does not ship. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which names every row not met and every part of the specification not built yet.

## Tools and packages

| Tool or package | Use |
|---|---|
| signoff | sign-off of every configuration |
| ngspice 45 | every simulation, one thread a run |
| SKY130 (sky130A under PDK_ROOT) | device models, combined library |
| Python 3.11 with numpy, scipy and scikit-rf | the `rfmeasure` package |
| pytest | the tests |

Every package named by the specification is served, so none was replaced.

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `lna` (the IP), `lna_core`, `cascode_bias`, `output_match`, `coil` |
| `benches/` | the ngspice decks and their common bench environment |
| `rfmeasure/` | the measurement package |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | the tests, their input decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `studies/` | the patch of the gate route study |
| `doc/` | the design review table and the design notes |
