# KOWDA

KOWDA is a differential cascode power-amplifier driver for a sub-2 GHz radio transceiver, designed at transistor level on SKY130. It takes a 50 ohm single-ended input from the upconverter and drives a 50 ohm load from 1.4 to 2.0 GHz. Its headline figure is IMD3 symmetry: with two tones 50 MHz apart at 1.85 GHz, the upper and lower third-order products stay within 1.5 dB of each other. A series-resonant second-harmonic trap at the common-gate (CG) gate of every unit cell, placed beside the cell, delivers that symmetry.

The power stage is eight unit cells, four a side, each an nfet_01v8 common-source (CS) device under an nfet_g5v0d10v5 CG device with RC feedback from the CG drain to the CS gate. A res_high_po divider biases the CG gates, decoupled off-chip at envelope frequencies through a bond wire. A beta-multiplier reference with start-up is mirrored to the CS gates through the input balun's centre tap. A source-follower envelope detector and a replica of the bias current reach one test pin through a mux, so a tester can check gain and bias with a CW tone and a DC meter. The baluns and the trap inductors are lumped models outside the core.

## Block diagram

```
                       VDDPA                                   VDDPA (centre tap)
                         |                                          |
 RFIN --[balun_in]--INP/INN--> pa_array: 8 x pa_cell ---OUTP/OUTN--[balun_out]-- RFOUT
            | centre tap        |  CS nfet_01v8           |   |
            |                   |  CG nfet_g5v0d10v5      |   +--> env_det --DET--+
          VGCS                  |  RC feedback            |                       |
            |                 CGP, CGN rails          TRAP[7:0]                test_mux --> TEST
 bias_ref --> cs_bias           |                         |                       |
                +--> replica  cg_bias divider --VCG pad  trap_l (8 down-bonds)  REP --+
                              (off-chip 220 nF)           to TGND
```

| Block | File | Content |
|---|---|---|
| pa_cell | circuits/pa_cell.spice | CS 80/0.15 um in 40 fingers, CG 320/0.5 um, 3 kohm and 0.2 pF feedback, 2.2 pF trap capacitor, CS drain bleed, CG gate snubber |
| pa_array | circuits/pa_array.spice | eight cells as separate instances, each half's CG gates on one rail |
| trap_l | circuits/trap_l.spice | eight trap down-bonds to TGND with their mutual inductance |
| cg_bias | circuits/cg_bias.spice | res_high_po divider, tap at 0.70 VDDPA |
| bias_ref | circuits/bias_ref.spice | beta multiplier with start-up and enable, n+ diffusion resistor |
| cs_bias | circuits/cs_bias.spice | mirror into a CS replica, RC filter to VGCS, off with BIAS_EN low |
| replica | circuits/replica.spice | one cell at 1/40, mirrored into the sense string (REP) |
| env_det | circuits/env_det.spice | MIM taps on the drains, two source followers on a hold capacitor (DET) |
| test_mux | circuits/test_mux.spice | DET or REP onto TEST through thick-oxide pass devices with level-shifted gates |
| balun_in, balun_out | circuits/balun_in.spice, balun_out.spice | coupled-coil lumped models, coupling 0.8, winding Q of 11, MIM tuning |
| kowda | circuits/kowda.spice | the analog top with estimated wire loads |

The package and board (bond wires on every pad, the trap down-bonds, 220 nF with 2 ohm on VCG, a 50 ohm source and load, the tester's 10 pF and 10 Mohm on TEST) are in benches/board.spice.

## Ports

| Port | Kind | Range | Use |
|---|---|---|---|
| RFIN | RF input | 50 ohm | from the upconverter |
| RFOUT | RF output | 50 ohm | to the PA or antenna filter |
| VDDPA | supply | 3.0 to 3.6 V | output balun centre tap, cg_bias, replica, test_mux gate drive |
| VDD | supply | 1.62 to 1.98 V | bias_ref, cs_bias, env_det, test_mux logic |
| VSS | ground | | four down-bonds to the board |
| TGND | ground | | package ground for the trap down-bonds and the output balun's return |
| VCG | analog | 0.70 VDDPA | CG gate pad, 220 nF off-chip through a bond wire and 2 ohm |
| TEST | analog output | 0 to VDD | detector or replica reading, or high impedance |
| REF_EN, BIAS_EN, DET_EN, SEL_DET, SEL_REP | logic inputs | VDD levels | enables and test select |

## Results

Every figure below is on the schematic. Each was printed by `signoff sim signoff/kowda.toml BENCH --corner CORNER`, and the mismatch figures by the same command's ten fixed-seed samples. The system figures are from the circuits of this commit. The other benches ran just before the replica's CG device was doubled to follow the cell's, which adds about 30 fF to VCG. CI's whole `signoff run` repeats every row on each landing, and on this commit it gave the same worst-corner figures to the digits shown. The IMD3 asymmetry at ss_cold is CI's figure, because the two-tone bench last changed after the signoff sim run, which gave 1.03 dB. The mismatch row holds the worst of the ten samples, and CI runs the samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Gain, 1.4 to 2.0 GHz (minimum) | at least 11 dB | 15.97 dB | 16.47 dB | 15.52 dB | sparam |
| Rollett K, 0.1 to 6 GHz (minimum) | above 1 | 1.227 | 1.219 | 1.233 | sparam |
| Determinant magnitude, 0.1 to 6 GHz (maximum) | below 1 | 0.732 | 0.732 | 0.733 | sparam |
| Even-mode ringing, 30 to 40 ns over the first peak | at most 0.1 | 8.3e-7 | 8.2e-7 | 7.8e-7 | evenmode |
| OP1dB at 1.85 GHz | at least 14 dBm | 16.27 dBm | 15.40 dBm | 16.73 dBm | compression |
| CS drain peak, up to 3 dB past compression and with the CS off | at most 1.8 V | 1.37 V | 1.06 V | 1.67 V | compression |
| IMD3 asymmetry at 3 dB back-off | at most 1.5 dB | 0.70 dB | 1.02 dB | 0.25 dB | twotone |
| The same, ten mismatch samples (worst) | at most 1.5 dB | 0.75 dB | 1.11 dB | 0.30 dB | twotone |
| IMD3 at 6 dB back-off, worse sideband | at most -25 dBc | -39.6 dBc | -38.5 dBc | -40.5 dBc | twotone |
| CG gate impedance, 1 to 100 MHz | at most 8 ohm | 5.56 ohm | 5.57 ohm | 5.56 ohm | zcg |
| CG gate impedance, 2.8 to 4.0 GHz | at most 8 ohm | 1.83 ohm | 2.11 ohm | 2.47 ohm | zcg |
| Detector error, 0 to 14 dBm | at most 1.5 dB | 0.50 dB | 0.80 dB | 0.38 dB | detector |
| Quiescent current, both supplies | at most 65 mA at tt | 60.5 mA | 46.2 mA | 75.7 mA | system |
| Gain from the enable sequence, first window after READY | at least 11 dB | 15.27 dB | 15.47 dB | 14.91 dB | system |
| Reference settled after REF_EN or a VDD ramp | at most 5 us | 0.095 us | 0.149 us | 0.071 us | startup |
| Array current read through REP against the array's own (project row) | at most 5% | 0.27% | 2.85% | 0.60% | system |
| PAE at compression (stretch, tt only) | at least 25% | 19.5% | 21.9% | 16.3% | compression |

The two-tone sidebands at 3 dB back-off, in dBc (lower and upper): -27.8 and -27.1 at tt, -27.7 and -26.7 at ss_cold, -28.4 and -28.2 at ff_hot. The upper sideband is the worse one at every corner. The two-tone bench finds OP1dB again by bisection on short CW windows (16.20, 15.36 and 16.57 dBm), and its back-off follows that figure.

The rows of the Python model, the control logic and its flow have no figures yet, because those parts are not built. They stand in signoff/pending with the drawn core, the planted faults and the other open items.

### Corners run once outside CI

These were run with `signoff sim ... --corner ss_cold` and `--corner ff_hot`, on the schematic, in the same round as the table above (compression, zcg, evenmode and startup are also part of CI's run).

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| VCG | 2.31 V | 2.10 V | 2.52 V | cell_op |
| CS drain, one cell at 7 mA | 1.10 V | 0.84 V | 1.37 V | cell_op |
| CS drain at 2.5 times 7 mA, against its saturation voltage | 0.96 V, 0.26 V | 0.72 V, 0.22 V | 1.21 V, 0.28 V | cell_op |
| CS drain with the CS off | 1.37 V | 1.06 V | 1.67 V | cell_op |
| Small-signal gain at 1.85 GHz, compression staircase | 16.09 dB | 16.58 dB | 15.51 dB | compression |
| Even-mode first peak, 5 mA kick | 42.4 mV | 41.2 mV | 43.0 mV | evenmode |
| Reference current IREF | 22.5 uA | 19.1 uA | 26.0 uA | bias_op |
| VDD current of bias_ref and cs_bias | 271 uA | 222 uA | 319 uA | bias_op |

The divider ratio of 0.70 was set from the one-cell operating points above. A bleed of 20 kohm on each CS drain keeps the CG device conducting with the CS off, which holds the CS drain under its 1.8 V rating at ff_hot. The plan's budget of 0.3 mA for bias_ref and cs_bias is exceeded at ff_hot (319 uA), which no row limits.

## Tester reading

The tester reads TEST with the RF off (the zero), then at 10 dBm output (the one-point trim), and converts every later reading with one fixed law, the same at every corner:

P = 10 dBm + 10 n log10((V - V_zero) / (V_trim - V_zero)), with n = 1.3.

The law is kept in kowda/detector.py. The array quiescent current is read from REP with SEL_REP high:

I_array = 640 REP / 11.2 kohm (57.1 mA per volt). On the schematic the reading is within 2.9% of the array's own current at tt, ss_cold and ff_hot (system bench).

The law is kept in kowda/replica.py, and the system bench holds the reading to 5% at every corner (the project's own row `replica`).

## Running it

Two commands set up and run a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, then runs the whole circuit from the enable sequence at tt (the system bench) and prints its figures |
| `make test` | installs the Python packages, runs pytest, prints signoff/pending, then runs `signoff run` on every configuration in signoff/ |

`signoff` is the project's sign-off tool and must be installed. It judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. ngspice, with the SKY130 kit under $PDK_ROOT, runs the benches. scikit-rf computes the stability factors.

While designing, one bench runs at one corner with `signoff sim signoff/kowda.toml BENCH --corner tt` (or ss_cold, ff_hot). `make corners` runs compression, zcg, evenmode and startup at ss_cold and ff_hot, and `make cell-op` runs the one-cell operating points.

## Corners

| Corner | Process | VDD | VDDPA | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 3.3 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | 3.0 V | -40 C | high |
| ff_hot | ff | 1.98 V | 3.6 V | 85 C | low |

## Repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice testbenches, the board model and the Python post scripts |
| kowda/ | measurement code: spectrum, stability, detector law, replica law |
| tests/ | pytest tests of the measurement code and the post scripts, with inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design failures |

## Reference

S. Jin, M. Kwon, K. Moon, B. Park and B. Kim, "Control of IMD Asymmetry of CMOS Power Amplifier for Broadband Operation Using Wideband Signal", IEEE Transactions on Microwave Theory and Techniques, vol. 61, no. 10, October 2013. Section II gives the IMD3 expressions and the role of the CG gate's impedance at the envelope frequency and at 2f0, and section III the second-harmonic trap beside each unit cell.
