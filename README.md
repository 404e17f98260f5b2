# KOWDA

KOWDA is a differential cascode power-amplifier driver for a sub-2 GHz radio transceiver, designed at transistor level on SKY130. It takes a 50 ohm single-ended input from the upconverter and drives a 50 ohm load from 1.4 to 2.0 GHz. Its headline figure is IMD3 symmetry: with two tones 50 MHz apart at 1.85 GHz, the upper and lower third-order products stay within 1.5 dB of each other. A series-resonant second-harmonic trap at the common-gate (CG) gate of every unit cell, placed beside the cell, delivers that symmetry.

The power stage is eight unit cells, four a side, each an nfet_01v8 common-source (CS) device under an nfet_g5v0d10v5 CG device with RC feedback from the CG drain to the CS gate. A res_high_po divider biases the CG gates, decoupled off-chip at envelope frequencies through a bond wire. A beta-multiplier reference with start-up is mirrored to the CS gates through the input balun's centre tap. A source-follower envelope detector and a replica of the bias current reach one test pin through a mux, so a tester can check gain and bias with a CW tone and a DC meter. The baluns and the trap inductors are lumped models outside the core. The core, the eight cells with their trap capacitors, is drawn in Magic and every row is judged on its extraction.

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
| pa_cell | circuits/pa_cell.spice | CS 80/0.15 um in 40 fingers, CG 640/0.5 um in 128 fingers, 3 kohm and 0.2 pF feedback, 2.2 pF trap capacitor, 20 kohm CS drain bleed, CG gate snubber |
| pa_array | circuits/pa_array.spice, layout/pa_array.tcl | eight cells as separate instances, each half's CG gates on one rail; the drawn core |
| trap_l | circuits/trap_l.spice | eight trap routes and down-bonds to TGND with the bonds' mutual inductance |
| cg_bias | circuits/cg_bias.spice | res_high_po divider, tap at 0.70 VDDPA |
| bias_ref | circuits/bias_ref.spice | beta multiplier with start-up and enable, n+ diffusion resistor |
| cs_bias | circuits/cs_bias.spice | mirror into a CS replica of 1/10 of a cell whose drain a loop holds at the array's drain voltage, RC filter to VGCS, off with BIAS_EN low |
| replica | circuits/replica.spice | one cell at 1/40, mirrored into the sense string (REP) |
| env_det | circuits/env_det.spice | MIM taps on the drains, two source followers on a hold capacitor (DET) |
| test_mux | circuits/test_mux.spice | DET or REP onto TEST through thick-oxide pass devices with level-shifted gates |
| balun_in, balun_out | circuits/balun_in.spice, balun_out.spice | coupled-coil lumped models, coupling 0.8, winding Q of 11, MIM tuning |
| kowda | circuits/kowda.spice | the analog top with estimated wire loads between the blocks and on the CG rails |

The package and board (bond wires on every pad, the trap down-bonds, 220 nF with 2 ohm on VCG, a 50 ohm source and load, the tester's 10 pF and 10 Mohm on TEST) are in benches/board.spice.

## Layout

![pa_array](doc/pa_array.png)

layout/pa_array.tcl draws pa_array from the kit's own device generators in Magic (`make layout`). The two halves are mirror images about the centre line. Each half holds four cells side by side at a 250 um pitch, and each cell has its CG device between its two trap capacitors, with its TRAP port on the outer edge beside it. The CG rail of each half runs on met5 along its cells to one VCG entry on the centre line. The output rail runs on met5 between the CG and CS rows and the input rail on met5 above the CS row, so the input and output routes never cross. A substrate-tie guard ring surrounds each half.

The core is signed off on its own extraction. Magic extracts every finger as a device, 1,344 MOSFETs against the schematic's 16, so kowda/merge.py merges each device's fingers back into one device with the schematic's w and nf and keeps every extracted capacitor. `make layout` checks that the merged and per-finger netlists agree at DC on stand-in models whose current scales exactly with width. With the kit's models the two forms differ, because the kit gives the 40-finger CS device about 19% more current than forty separate 2 um devices at the same bias. The merged form is the schematic's and the drawn shared-diffusion device's.

The extraction holds capacitance only. The CG rail is 37.3 squares of met5 from the VCG entry to the far cell, so rcgp and rcgn in the top are 1.06 ohm and every gate is judged as the far one. Each cell's two trap routes (127 and 108 um) add 58 pH in trap_l. Magic also counts part of each MIM capacitor's area again as met4 over met3 coupling (about 98 fF a cell on the trap), which lowers the trap resonance by about 2% and is kept.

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

Every locked row is judged by `signoff run signoff/kowda.toml`, on the extracted core with every other block a schematic, and the core's own rows by `signoff run signoff/kowda_core.toml`. The tables below are written by doc/tables.py from the values files in doc/results, which hold those runs' spec/values.csv from the `.ci/run` named in each file's first line. The mismatch row gives the worst of ten fixed-seed samples at tt. A row that is missed stands in signoff/pending with its reason.

<!-- results: generated by doc/tables.py from doc/results/kowda.csv -->
<!-- end results -->

The drawn core's own configuration (kind analog) adds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match with netgen, and this row:

<!-- core: generated by doc/tables.py from doc/results/kowda_core.csv -->
<!-- end core -->

### Trap study

`make trap-study` patches copies of the project and runs twotone and zcg with `signoff sim --schematic` at the three corners, so every figure here is schematic. The variants are the trap removed (both capacitors of every cell), and its capacitors scaled to move the resonance 20% down (29.35 um squares) or up (19.52 um squares). Without the trap the asymmetry roughly doubles and misses its limit at ss_cold.

<!-- trap: generated by doc/tables.py from doc/results/trap_study.csv -->
<!-- end trap -->

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the corners, outside CI, from studies/crossings.toml. The runs were on the schematic core, before the core was drawn. ss_hot_low is ss at 85 C with 1.62 V and 3.0 V, ff_hot_low is ff at 85 C with 1.62 V and 3.0 V, ff_cold_high is ff at -40 C with 1.98 V and 3.6 V, and the rc crossings move the resistors and capacitors against the transistors at 1.8 V, 3.3 V and 27 C. Rows without a limit in studies/crossings.toml are printed only.

<!-- crossings: generated by doc/tables.py from doc/results/crossings.csv -->
<!-- end crossings -->

With 1 mohm in place of the board's 2 ohm on VCG (a true 0 ohm stalls ngspice), at the three corners:

<!-- damping: generated by doc/tables.py from doc/results/crossings.csv -->
<!-- end damping -->

Two cases miss there and are listed in signoff/pending. The replica reading is off by 10 to 27% where the resistors move alone or against the transistors, because REP is a current times the sense string's absolute resistance. The quiescent current is 66.5 mA at tt with the resistors low, because the array current follows the reference resistor.

## Tester reading

The tester reads TEST with the RF off (the zero), then at 10 dBm output (the one-point trim), and converts every later reading with one fixed law, the same at every corner:

P = 10 dBm + 10 n log10((V - V_zero) / (V_trim - V_zero)), with n = 1.3.

The law is kept in kowda/detector.py. The array quiescent current is read from REP with SEL_REP high:

I_array = 640 REP / 11.2 kohm (57.1 mA per volt). The law is kept in kowda/replica.py, and the system bench holds the reading to 5% at every corner (the project's own row `replica`).

## Running it

Two commands set up and run a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages into build/venv, draws and extracts the core, then runs the whole circuit from the enable sequence at tt (the system bench) and prints its figures |
| `make test` | installs the Python packages, runs pytest, draws and extracts the core, prints signoff/pending, then runs `signoff run` on every configuration in signoff/ |

`signoff` is the project's sign-off tool and must be installed. It judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. ngspice, with the SKY130 kit under $PDK_ROOT, runs the benches, and Magic, netgen and KLayout draw and check the core. scikit-rf computes the stability factors. The packages live in a venv because Debian's own Python refuses pip installs (.ci/run installs python3-venv where it is missing).

While designing, one bench runs at one corner with `signoff sim signoff/kowda.toml BENCH --corner tt` (or ss_cold, ff_hot), and `--schematic` runs it on the schematic core. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core, extracts it, merges the fingers and checks the merge at DC |
| `make layout-png` | redraws doc/pa_array.png |
| `make trap-study` | the trap study above, into doc/results/trap_study.csv |
| `make crossings` | the crossings above, into doc/results/crossings.csv |
| `make tables` | rewrites the README's tables from doc/results |
| `make corners`, `make cell-op` | the short benches at ss_cold and ff_hot, and one cell's operating points |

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
| layout/ | the core's Magic script, its DC check and its picture |
| benches/ | ngspice testbenches, the board model and the Python post scripts |
| kowda/ | measurement code (spectrum, stability, detector law, replica law) and the finger merge |
| studies/ | the crossings and the trap study, run outside CI |
| tests/ | pytest tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the design review, the design failures, the values behind the tables and the table generator |

## Reference

S. Jin, M. Kwon, K. Moon, B. Park and B. Kim, "Control of IMD Asymmetry of CMOS Power Amplifier for Broadband Operation Using Wideband Signal", IEEE Transactions on Microwave Theory and Techniques, vol. 61, no. 10, October 2013. Section II gives the IMD3 expressions and the role of the CG gate's impedance at the envelope frequency and at 2f0, and section III the second-harmonic trap beside each unit cell.
