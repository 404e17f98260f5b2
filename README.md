# KOWDA

KOWDA is a differential cascode power-amplifier driver for a sub-2 GHz radio transceiver, designed at transistor level on SKY130. It takes a 50 ohm single-ended input from the upconverter and drives a 50 ohm load from 1.4 to 2.0 GHz. Its headline figure is IMD3 symmetry: with two tones 50 MHz apart at 1.85 GHz, the upper and lower third-order products stay within 1.5 dB of each other. A series-resonant second-harmonic trap at the common-gate (CG) gate of every unit cell, placed beside the cell, keeps the gate's 2f0 impedance low, and the input network is tuned so that the RC feedback's tilt across the band offsets most of the devices' remaining asymmetry. Together they hold it to 0.53 dB at typical on the drawn core (results table).

The power stage is eight unit cells, four a side, each an nfet_01v8 common-source (CS) device under an nfet_g5v0d10v5 CG device with RC feedback from the CG drain to the CS gate. A res_high_po divider biases the CG gates, decoupled off-chip at envelope frequencies through a bond wire. A beta-multiplier reference with start-up is mirrored to the CS gates through the input balun's centre tap, and while the bias is off a switch shorts the CS gates together, so that an input left applied cannot swing them below VSS. A source-follower envelope detector and a replica of the bias current reach one test pin through a mux, so a tester can check gain and bias with a CW tone and a DC meter. The baluns and the trap inductors are lumped models outside the core. The core, the eight cells with their trap capacitors, is drawn in Magic and every row is judged on its extraction. A small block of logic, kowda_ctrl, sequences the enables from the transceiver's reference clock, and a Python model computes both IMD3 sidebands against tone spacing and centre frequency.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the reference for users of the block: pins, operating conditions, power-up, the control sequence, the figures with their curves, and the tester procedure. The model is described in [doc/model.rst](doc/model.rst).

## Block diagram

```
                       VDDPA                                   VDDPA (centre tap)
                         |                                          |
 RFIN --[balun_in]--INP/INN--> pa_array: 8 x pa_cell ---OUTP/OUTN--[balun_out]-- RFOUT
            |             gate_short (INP to INN,      |   |
            | centre tap   closed with BIAS_EN low)    |   |
            |                   |  CS nfet_01v8           |   |
            |                   |  CG nfet_g5v0d10v5      |   +--> env_det --DET--+
          VGCS                  |  RC feedback            |                       |
            |                 CGP, CGN rails          TRAP[7:0]                test_mux --> TEST
 bias_ref --> cs_bias <--VCG    |                         |                       |
                +--> replica  cg_bias divider --VCG pad  trap_l (8 down-bonds)  REP --+
                              (off-chip 220 nF)           to TGND

 cg_track: OUTP/OUTN taps --> rectifier --> driver --> CG rails, or the rails handed back to VCG by its switch

 CLK, RST_N, EN, TSEL[1:0], MODE --> kowda_ctrl --> REF_EN, BIAS_EN, DET_EN, SEL_DET, SEL_REP, ADAPT (on chip), READY
```

| Block | File | Content |
|---|---|---|
| pa_cell | circuits/pa_cell.spice | CS 80/0.15 um in 40 fingers, CG 640/0.5 um in 128 fingers, 3 kohm and 0.2 pF feedback, 2.2 pF trap capacitor, 20 kohm CS drain bleed, CG gate snubber |
| pa_array | circuits/pa_array.spice, layout/pa_array.tcl | eight cells as separate instances, each half's CG gates on one rail; the drawn core |
| trap_l | circuits/trap_l.spice | eight trap routes and down-bonds to TGND with the bonds' mutual inductance within and across the halves, Q of 10 at 3.7 GHz |
| cg_bias | circuits/cg_bias.spice | res_high_po divider, tap at 0.65 VDDPA, and the adaptive mode's rest level at 0.55 VDDPA |
| cg_track | circuits/cg_track.spice | the adaptive CG bias: rectifier on MIM taps of the drains, native-follower driver of the CG rails under a wide-band error amplifier, rail snubber, and the 16 mm native switch that hands the rails back to VCG |
| bias_ref | circuits/bias_ref.spice | beta multiplier with start-up and enable, n+ diffusion resistor |
| cs_bias | circuits/cs_bias.spice | mirror into a CS replica of 1/20 of a cell whose drain a folded-cascode loop holds at the source of one CG finger on the filtered VCG tap, so that it follows the array's drains with either supply; RC filter to VGCS, off with BIAS_EN low |
| gate_short | circuits/gate_short.spice | 120 um nfet_01v8 across INP and INN, closed from an inverter of BIAS_EN, so that an input left on with the bias off cannot drive the CS gates below VSS |
| replica | circuits/replica.spice | one cell at 1/20, mirrored 4:1 into the sense string (REP) |
| env_det | circuits/env_det.spice | MIM taps on the drains, two source followers on a hold capacitor (DET) |
| test_mux | circuits/test_mux.spice | DET or REP onto TEST through thick-oxide pass devices with level-shifted gates |
| balun_in, balun_out | circuits/balun_in.spice, balun_out.spice | coupled-coil lumped models, coupling 0.8, winding Q of 11, MIM tuning for the drawn core's capacitance |
| kowda | circuits/kowda.spice | the analog top with estimated wire loads between the blocks, on the CG rails, on the handback switch's strap and under the core's sources |
| kowda_ctrl | rtl/kowda_ctrl.sv | enable sequence, break-before-make test select and the mode select, clocked by the transceiver's reference clock, every output from a flop |
| kowda_top | circuits/kowda_top.spice | the chip top, kowda with kowda_ctrl driving its enables on chip (kowda_ctrl runs in Icarus through ngspice's d_cosim) |

The package and board (bond wires on every pad, the trap down-bonds, 220 nF with 2 ohm on VCG, a 50 ohm source and load, the tester's 10 pF and 10 Mohm on TEST) are in benches/board.spice.

## Layout

![pa_array](doc/pa_array.png)

layout/pa_array.tcl draws pa_array from the kit's own device generators in Magic (`make layout`). The two halves are mirror images about the centre line. Each half holds four cells side by side at a 250 um pitch, and each cell has its CG device between its two trap capacitors, with its TRAP port on the outer edge beside it. The CG rail of each half runs on met5 along its cells to one VCG entry on the centre line. The output rail runs on met5 between the CG and CS rows and the input rail on met5 above the CS row, so the input and output routes never cross. The VSS rail, 70 um of met3, met4 and met5 along the top of each half, is kept 9 um clear of the input rail. Every CS stripe has its own via column, the sources rise across the device's full width on met2 and met3 to that rail, and the drains drop to the CG source strap through a block as wide as the device, so no CS strap carries current sideways. The CG device's source and drain stripes carry metal 1 only at their strap ends, and its drain strap runs on met3, which halves the coupling from each CG drain to its source. The CG gates reach their rail through a 2 um met1 strap and two risers a cell. A substrate-tie guard ring surrounds each half.

The core is signed off on its own extraction. Magic extracts every finger as a device, 1,344 MOSFETs against the schematic's 16, so kowda/merge.py merges each device's fingers back into one device with the schematic's w and nf and keeps every extracted capacitor. `make layout` checks that the merged and per-finger netlists agree at DC on stand-in models whose current scales exactly with width. With the kit's models the two forms differ, because the kit gives the 40-finger CS device about 19% more current than forty separate 2 um devices at the same bias (scratch operating point at tt). The merged form is the schematic's and the drawn shared-diffusion device's.

The extraction holds capacitance only, so what it cannot see is designed out or carried in the top as an estimate. As `make layout` prints, the CG rail is 37.3 squares of met5 from the VCG entry to the far cell (1.06 ohm), and each cell's gate straps and risers add 0.79 ohm, 0.20 ohm for the four cells of a half, so rcgp and rcgn in the top are 1.26 ohm and every gate is judged as the far one. Each cell's two trap routes (127 and 108 um) add 58 pH in trap_l, and the eight trap bonds, which stand in one row along the TRAP edge, couple within and across the halves. The source and drain paths are tabled below. The core's mean source drop at rest, 3 to 5 mV, is carried as 72 mohm (rvss_core) between the core's VSS and the chip's, which lowers the cell current by about 2% and leaves out the rail's own differential degeneration. The output rail's drop, up to 84 mV at the far cell at ff_hot 3 dB past compression, lowers only the CG drains, which have volts of headroom, and is not carried. Magic also counts part of each MIM capacitor's area again as met4 over met3 coupling (about 98 fF a cell on the trap, from Magic's extraction of a lone MIM cell), which lowers the trap resonance by about 2% and is kept. Removing it from a scratch copy of the merged netlist left the asymmetry unchanged (twotone at tt, extracted).

`make routes` tables each cell's resistance from its CS source to the VSS port and from its CG drain to the OUT port, with the drops at the cell currents that the compression bench prints, and the current density of every strap and via array against the kit's limits (layout/core_routes.py, from the route figures that `make layout` writes and the compression runs of the signoff run named in doc/results/core_drop.csv). Resistances use the kit's typical sheet and cut resistances. The change of cell current uses the CS device's gm/ID at rest at each corner (4.71, 5.41 and 4.38 /V at tt, ss_cold and ff_hot, from a scratch operating point). The signed-off rows already include its mean through rvss_core, so the table shows how it spreads over the cells. The density limits are those of the kit's technology LEF at a junction temperature of 90 C. At ff_hot the junction is taken as 92 C, as if 85 C were the ambient and the core's dissipation 3 dB past compression (about 180 mW) heated it through an assumed 40 C/W, which is harsher than the datasheet's junction range of up to 85 C. Above 90 C the limits are derated by Black's law with a current exponent of 2 and an activation energy of 0.9 eV. Each line gives the worst cell at the worst corner against the limit at that corner.

<!-- drop: generated by doc/tables.py from doc/results/core_drop.csv -->
| Cell | Source to VSS | Drain to OUT | VSS drop at rest (tt) | Current change at rest (tt) | VSS drop at rest (ss_cold) | Current change at rest (ss_cold) | VSS drop at rest (ff_hot) | Current change at rest (ff_hot) | VSS drop driven (ff_hot) | OUT drop driven (ff_hot) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.42 ohm | 2.14 ohm | 2.90 mV | -1.37 % | 2.44 mV | -1.32 % | 3.34 mV | -1.47 % | 4.26 mV | 21.89 mV |
| 1 | 0.55 ohm | 5.19 ohm | 3.87 mV | -1.82 % | 3.25 mV | -1.76 % | 4.45 mV | -1.95 % | 5.67 mV | 53.12 mV |
| 2 | 0.65 ohm | 7.23 ohm | 4.51 mV | -2.12 % | 3.79 mV | -2.05 % | 5.19 mV | -2.27 % | 6.61 mV | 73.94 mV |
| 3 | 0.69 ohm | 8.25 ohm | 4.83 mV | -2.28 % | 4.05 mV | -2.19 % | 5.56 mV | -2.44 % | 7.08 mV | 84.35 mV |
| 4 | 0.42 ohm | 2.14 ohm | 2.90 mV | -1.37 % | 2.44 mV | -1.32 % | 3.34 mV | -1.47 % | 4.18 mV | 21.51 mV |
| 5 | 0.55 ohm | 5.19 ohm | 3.87 mV | -1.82 % | 3.25 mV | -1.76 % | 4.45 mV | -1.95 % | 5.57 mV | 52.21 mV |
| 6 | 0.65 ohm | 7.23 ohm | 4.51 mV | -2.12 % | 3.79 mV | -2.05 % | 5.19 mV | -2.27 % | 6.50 mV | 72.68 mV |
| 7 | 0.69 ohm | 8.25 ohm | 4.83 mV | -2.28 % | 4.05 mV | -2.19 % | 5.56 mV | -2.44 % | 6.96 mV | 82.91 mV |
<!-- end drop -->

<!-- density: generated by doc/tables.py from doc/results/core_density.csv -->
| Route | Layer | Width or cuts | Share of the cell current | Average | Limit | RMS | Limit |
|---|---|---|---|---|---|---|---|
| cs_stripe | mcon | 5 cuts | 0.05 | 0.10 mA/cut (ff_hot) | 0.33 mA/cut |  | none given |
| cs_stripe | via1 | 5 cuts | 0.05 | 0.10 mA/cut (ff_hot) | 0.27 mA/cut |  | none given |
| cs_finger | met2 | 0.32 um | 0.05 | 1.60 mA/um (ff_hot) | 2.56 mA/um | 2.13 mA/um (ff_hot) | 5.57 mA/um |
| cs_source_riser | met2 | 19.8 um | 1 | 0.52 mA/um (ff_hot) | 2.56 mA/um | 0.69 mA/um (ff_hot) | 5.57 mA/um |
| cs_source_riser | via2 | 490 cuts | 1 | 0.02 mA/cut (ff_hot) | 0.44 mA/cut |  | none given |
| vss_stack | via2 | 1470 cuts | 1 | 0.01 mA/cut (ff_hot) | 0.44 mA/cut |  | none given |
| vss_stack | via3 | 1470 cuts | 1 | 0.01 mA/cut (ff_hot) | 0.44 mA/cut |  | none given |
| vss_stack | via4 | 84 cuts | 1 | 0.12 mA/cut (ff_hot) | 2.27 mA/cut |  | none given |
| cs_drain_block | met2 | 8 um | 1 | 1.28 mA/um (ff_hot) | 2.56 mA/um | 1.70 mA/um (ff_hot) | 5.57 mA/um |
| cg_source_strap | met2 | 2.9 um | 0.3984 | 1.41 mA/um (ff_hot) | 2.56 mA/um | 1.87 mA/um (ff_hot) | 5.57 mA/um |
| cg_stripe | mcon | 5 cuts | 0.0156 | 0.03 mA/cut (ff_hot) | 0.33 mA/cut |  | none given |
| cg_source_stripe | via1 | 4 cuts | 0.0156 | 0.04 mA/cut (ff_hot) | 0.27 mA/cut |  | none given |
| cg_drain_stripe | via1 | 4 cuts | 0.0156 | 0.04 mA/cut (ff_hot) | 0.27 mA/cut |  | none given |
| cg_drain_stripe | via2 | 3 cuts | 0.0156 | 0.05 mA/cut (ff_hot) | 0.44 mA/cut |  | none given |
| cg_drain_strap | met3 | 1.4 um | 0.2344 | 1.71 mA/um (ff_hot) | 6.21 mA/um | 2.28 mA/um (ff_hot) | 13.62 mA/um |
| cg_drain_pickup | met3 | 4 um | 0.3362 | 0.86 mA/um (ff_hot) | 6.21 mA/um | 1.14 mA/um (ff_hot) | 13.62 mA/um |
| cg_drain_pickup | via3 | 108 cuts | 0.3362 | 0.03 mA/cut (ff_hot) | 0.44 mA/cut |  | none given |
| cg_drain_pickup | via4 | 6 cuts | 0.3362 | 0.57 mA/cut (ff_hot) | 2.27 mA/cut |  | none given |
| vss_rail | met5 | 70 um | 4 | 0.58 mA/um (ff_hot) | 9.29 mA/um | 0.78 mA/um (ff_hot) | 20.42 mA/um |
| out_rail | met5 | 7 um | 4 | 5.84 mA/um (ff_hot) | 9.29 mA/um | 7.78 mA/um (ff_hot) | 20.42 mA/um |
<!-- end density -->

## Ports

| Port | Kind | Range | Use |
|---|---|---|---|
| RFIN | RF input | 50 ohm | from the upconverter |
| RFOUT | RF output | 50 ohm | to the PA or antenna filter |
| VDDPA | supply | 3.0 to 3.6 V | output balun centre tap, cg_bias, replica, the drain reference of cs_bias, test_mux gate drive |
| VDD | supply | 1.62 to 1.98 V | bias_ref, cs_bias, env_det, test_mux logic |
| VSS | ground | | four down-bonds to the board |
| TGND | ground | | package ground for the trap down-bonds and the output balun's return |
| VCG | analog | 0.65 VDDPA | CG gate pad, 220 nF off-chip through a bond wire and 2 ohm, also the reference for the CS replica's drain in cs_bias |
| TEST | analog output | 0 to VDD | detector or replica reading, or high impedance |
| CLK | logic input | 10 to 50 MHz | the transceiver's reference clock |
| RST_N | logic input | VDD levels | asynchronous reset, active low, released on the clock |
| EN | logic input | VDD levels | starts the enable sequence |
| TSEL[1:0] | logic inputs | VDD levels | test select: 01 detector, 10 replica, 00 and 11 idle |
| MODE | logic input | VDD levels | 1 for the adaptive CG bias, 0 for the fixed divider; taken only while the bias is off |
| READY | logic output | VDD levels | the bias is up |

REF_EN, BIAS_EN, DET_EN, SEL_DET, SEL_REP and ADAPT are nets on chip between kowda_ctrl and the analog top. The block benches drive them directly, and the system bench runs kowda_ctrl itself. The datasheet, doc/datasheet.rst, gives the control sequence, the power-up rule and the tester procedure.

## Results

Every locked row is judged by `signoff run signoff/kowda.toml`, on the extracted core with every other block a schematic, and the core's own rows by `signoff run signoff/kowda_core.toml`. The tables below are written by doc/tables.py from the values files in doc/results, which hold the spec/values.csv of the run named in each file's first line. A corner marked no row is one that the row does not cover. The logic and flow rows run once, and their figure stands under tt. The mismatch row gives the worst of ten fixed-seed samples at tt. A row that is missed stands in signoff/pending with its reason. The model rows are model figures whose parameters come from simulations of the extracted core at the same corner, and the logic and flow rows judge kowda_ctrl in Icarus and after the OpenROAD flow.

<!-- results: generated by doc/tables.py from doc/results/kowda.csv -->
| Row | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| Gain from 1.4 to 2.0 GHz | at least 11 dB | 15.55 dB | 16.04 dB | 15.44 dB | extracted pa_array | sparam |
| Rollett K factor from 0.1 to 6 GHz | at least 1 | 1.19 | 1.17 | 1.21 | extracted pa_array | sparam |
| Magnitude of the S-parameter determinant from 0.1 to 6 GHz | at most 1 | 0.73 | 0.73 | 0.73 | extracted pa_array | sparam |
| Even-mode kick into both CG rails and the drain centre tap: peak ringing from 30 to 40 ns over the first peak | at most 0.1 | 1.292e-06 | 1.556e-06 | 1.014e-06 | extracted pa_array | evenmode |
| Output 1 dB compression point at 1.85 GHz | at least 14 dBm | 17.59 dBm | 17.01 dBm | 17.94 dBm | extracted pa_array | compression |
| Peak drain voltage of the common-source devices, up to 3 dB past compression | at most 1.8 V | 1.36 V | 1.07 V | 1.66 V | extracted pa_array | compression |
| Upper minus lower IMD3, magnitude, 50 MHz spacing at 1.85 GHz, 3 dB back-off | at most 1.5 dB | 0.53 dB | 0.86 dB | 0.22 dB | extracted pa_array | twotone |
| The same asymmetry under fixed-seed mismatch, worst of 10 mismatch samples | at most 1.5 dB | 0.59 dB | not run | not run | extracted pa_array | twotone |
| IMD3, worse sideband, 50 MHz spacing at 1.85 GHz, 6 dB back-off | at most -25 dBc | -40.37 dBc | -39.84 dBc | -40.56 dBc | extracted pa_array | twotone |
| CG gate impedance of each half from 1 to 100 MHz | at most 8 ohm | 7.13 ohm | 7.00 ohm | 7.28 ohm | extracted pa_array | zcg |
| CG gate impedance of each half from 2.8 to 4.0 GHz | at most 8 ohm | 2.65 ohm | 2.99 ohm | 2.26 ohm | extracted pa_array | zcg |
| Output power inferred from TEST against true, 0 to 14 dBm at 1.85 GHz, after a one-point trim at 10 dBm | at most 1.5 dB | 0.68 dB | 0.68 dB | 0.48 dB | extracted pa_array | detector |
| Quiescent current from both supplies | at most 65 mA | 57.35 mA | no row | no row | extracted pa_array | system |
| Whole circuit from reset and enable, CW gain at 1.85 GHz, typical | at least 11 dB | 16.22 dB | no row | no row | extracted pa_array | system |
| Whole circuit from reset and enable, CW gain at 1.85 GHz | at least 11 dB | 16.22 dB | 16.91 dB | 15.64 dB | extracted pa_array | system |
| Reference settled to 95% after a VDD ramp, within the sequencer's wait | at most 5 us | 0.09 us | 0.15 us | 0.07 us | extracted pa_array | startup |
| Modelled upper minus lower IMD3, magnitude, 50 MHz spacing at 1.85 GHz | at most 1.5 dB | 0.48 dB | 0.69 dB | 0.30 dB | model, parameters from extracted pa_array | model |
| Modelled against transistor asymmetry, 50 MHz spacing at 1.85 GHz | at most 1 dB | 0.05 dB | 0.17 dB | 0.07 dB | model against extracted pa_array | model_check |
| PAE at compression (stretch) | at least 25 % | 27.72 % | no row | no row | extracted pa_array | compression |
| Modelled asymmetry, 10 to 50 MHz spacing across 1.4 to 2.0 GHz (stretch) | at most 1 dB | 0.77 dB | 0.87 dB | 0.59 dB | model, parameters from extracted pa_array | model |
| Self-checking bench of kowda_ctrl against its reference model, failures | at most 0 | 0.00 | no row | no row | RTL in Icarus | logic |
| Outputs unknown after reset in Icarus | at most 0 | 0.00 | no row | no row | RTL in Icarus | logic |
| Worst setup slack of kowda_ctrl at the slow and fast corners | at least 0 ns | 13.94 ns | no row | no row | routed sky130hd netlist | flow |
| Worst hold slack of kowda_ctrl at the slow and fast corners | at least 0 ns | 0.16 ns | no row | no row | routed sky130hd netlist | flow |
| Routing and antenna violations of kowda_ctrl | at most 0 | 0.00 | no row | no row | routed sky130hd netlist | flow |
| Array quiescent current read through REP against the array's own, after the replica law | at most 5 % | 0.74 % | 3.73 % | 0.95 % | extracted pa_array | system |
| Peak drain-to-source voltage of the CG devices up to 3 dB past compression and with the CS off, against the documented operating range of nfet_g5v0d10v5 | at most 10.5 V | 5.42 V | 5.07 V | 5.77 V | extracted pa_array | compression |
| Peak gate-to-source voltage of the CG devices up to 3 dB past compression and with the CS off, against the documented operating range of nfet_g5v0d10v5 | at most 5.5 V | 1.86 V | 1.75 V | 1.95 V | extracted pa_array | compression |
| Peak drain-to-gate voltage of the CS devices up to 3 dB past compression and with the CS off, at rest and with that input applied, against the documented operating range of nfet_01v8 | at most 1.8 V | 1.30 V | 1.32 V | 1.59 V | extracted pa_array | compression |
| Overshoot of the replica drain loop in cs_bias after an 8 uA step drawn from its drain reference, which shows the loop stable with margin | at most 20 % | 0.21 % | 0.15 % | 0.30 % | extracted pa_array | bias_op |
| OP1dB of the adaptive mode over the fixed mode's at 1.85 GHz, from one deck, against half the 0.30 dB that the tap study gives the best rising law at tt | at least 0.15 dB | 0.38 dB | no row | no row | extracted pa_array | compression_adapt |
| Output power of the adaptive mode over the fixed mode's at one input, 3 dB past the fixed mode's 1 dB point, from one deck | at least 0 dB | 0.01 dB | no row | no row | extracted pa_array | compression_adapt |
| The 1 dB raise of OP1dB that the adaptive mode aims at (stretch) | at least 1 dB | 0.38 dB | no row | no row | extracted pa_array | compression_adapt |
| Output 1 dB compression point at 1.85 GHz in the adaptive mode | at least 14 dBm | 17.97 dBm | no row | no row | extracted pa_array | compression_adapt |
| PAE at compression in the adaptive mode, with the driver's own supply current (stretch) | at least 25 % | 25.71 % | no row | no row | extracted pa_array | compression_adapt |
| Supply current of cg_track at the adaptive mode's OP1dB, which the PAE above includes | at most 15 mA | 12.20 mA | no row | no row | extracted pa_array | compression_adapt |
| Peak CS drain voltage in the adaptive mode, up to 3 dB past compression and with the CS off | at most 1.8 V | 1.31 V | no row | no row | extracted pa_array | compression_adapt |
| Peak CS drain-to-gate voltage in the adaptive mode, up to 3 dB past compression and with the CS off | at most 1.8 V | 1.39 V | no row | no row | extracted pa_array | compression_adapt |
| Peak CG drain-to-source voltage in the adaptive mode, up to 3 dB past compression and with the CS off | at most 10.5 V | 5.54 V | no row | no row | extracted pa_array | compression_adapt |
| Peak CG gate-to-source voltage in the adaptive mode, up to 3 dB past compression and with the CS off | at most 5.5 V | 1.85 V | no row | no row | extracted pa_array | compression_adapt |
| Upper minus lower IMD3, magnitude, 50 MHz spacing at 1.85 GHz, 3 dB below the adaptive mode's own OP1dB | at most 1.5 dB | 0.87 dB | no row | no row | extracted pa_array | twotone_adapt |
| IMD3, worse sideband, 50 MHz spacing at 1.85 GHz, 6 dB below the adaptive mode's own OP1dB | at most -25 dBc | -40.38 dBc | no row | no row | extracted pa_array | twotone_adapt |
| CG gate impedance of each half from 1 to 100 MHz, driver on, at every rail level from rest to the clamp | at most 8 ohm | 7.65 ohm | no row | no row | extracted pa_array | zcg_adapt |
| CG gate impedance of each half from 2.8 to 4.0 GHz, driver on, at every rail level from rest to the clamp | at most 8 ohm | 2.59 ohm | no row | no row | extracted pa_array | zcg_adapt |
| Gain from 1.4 to 2.0 GHz in the adaptive mode | at least 11 dB | 15.12 dB | no row | no row | extracted pa_array | sparam_adapt |
| Rollett K factor from 0.1 to 6 GHz in the adaptive mode | at least 1 | 1.16 | no row | no row | extracted pa_array | sparam_adapt |
| Magnitude of the S-parameter determinant from 0.1 to 6 GHz in the adaptive mode | at most 1 | 0.73 | no row | no row | extracted pa_array | sparam_adapt |
| Quiescent current from both supplies in the adaptive mode, from reset through kowda_ctrl | at most 65 mA | 63.45 mA | no row | no row | extracted pa_array | system_adapt |
| Whole circuit from reset and enable with MODE high, CW gain at 1.85 GHz | at least 11 dB | 16.01 dB | no row | no row | extracted pa_array | system_adapt |
| CG gate swing over the output envelope at 10 MHz, two tones at 1.85 GHz 3 dB below the adaptive mode's own OP1dB | at least 0.02 V/V | 0.10 V/V | no row | no row | extracted pa_array | envelope |
| CG gate swing over the output envelope at 50 MHz, two tones at 1.85 GHz 3 dB below the adaptive mode's own OP1dB | at least 0.02 V/V | 0.11 V/V | no row | no row | extracted pa_array | envelope |
| Envelope gain at 50 MHz spacing over that at 10 MHz | at least 0.7 | 1.12 | no row | no row | extracted pa_array | envelope |
| Lag of the CG gate behind the output envelope at 10 MHz spacing | at least -30 deg and at most 30 deg | 2.56 deg | no row | no row | extracted pa_array | envelope |
| Lag of the CG gate behind the output envelope at 50 MHz spacing | at least -30 deg and at most 30 deg | 18.74 deg | no row | no row | extracted pa_array | envelope |
| Largest departure of the CG rail from its settled level from 30 ns after a 5 mA, 1 ns kick, over the first peak, under a CW tone 3 dB past the adaptive mode's own compression point | at most 0.1 | 0.00 | no row | no row | extracted pa_array | kick |
<!-- end results -->

The drawn core's own configuration (kind analog) adds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match with netgen, and this row:

<!-- core: generated by doc/tables.py from doc/results/kowda_core.csv -->
| Row | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| CG gate impedance of each half, worse of 1 to 100 MHz and 2.8 to 4.0 GHz, on the extracted core | at most 8 ohm | 7.13 ohm | 7.00 ohm | 7.28 ohm | extracted | zcg |
<!-- end core -->

### Margins on the drawn core

The design holds its own aims on the extracted core, inside the specification's limits: OP1dB of at least 15 dBm at every corner and crossing, a CS drain peak at least 0.1 V inside its 1.8 V rating, and an IMD3 asymmetry of at most 1.0 dB at the three corners and under mismatch (0.5 dB is the longer aim). The corners and the mismatch samples come from the signoff run named in doc/results/kowda.csv, and the crossings from the `make crossings` run named in the crossings section below. The twotone bench is not run at the crossings.

<!-- margins: generated by doc/tables.py from doc/results/kowda.csv and doc/results/crossings.csv -->
| Where | OP1dB (at least 15 dBm) | CS drain peak (at most 1.7 V) | IMD3 asymmetry (at most 1 dB) |
|---|---|---|---|
| tt | 17.59 dBm | 1.36 V | 0.53 dB |
| ss_cold | 17.01 dBm | 1.07 V | 0.86 dB |
| ff_hot | 17.94 dBm | 1.66 V | 0.22 dB |
| tt, worst mismatch sample | no row | no row | 0.59 dB |
| ss_hot_low | 16.69 dBm | 1.16 V | not run |
| ff_hot_low | 16.82 dBm | 1.27 V | not run |
| ff_cold_high | 18.16 dBm | 1.57 V | not run |
| tt_rc_high | 17.24 dBm | 1.36 V | not run |
| tt_rc_low | 17.87 dBm | 1.37 V | not run |
| ss_rc_low | 17.57 dBm | 1.09 V | not run |
| ff_rc_high | 17.21 dBm | 1.65 V | not run |
| ss_hot_high_low | 16.86 dBm | 1.16 V | not run |
| ss_cold_high_low | 17.27 dBm | 1.07 V | not run |
| tt_high_low | 17.19 dBm | 1.17 V | not run |
| ff_hot_low_high | 17.71 dBm | 1.66 V | not run |
| ss_cold_low_high | 17.77 dBm | 1.45 V | not run |
<!-- end margins -->

Three changes won these margins back after the core was drawn, each recorded in doc/failures.rst under "Margins on the drawn core". The output balun had been tuned for the schematic, and the core's extra 0.5 pF on each drain left its load capacitive, so its primary halves are now 3.6 nH with no capacitor across the drains. About half of the asymmetry was linear: the RC feedback's loop gain peaks where the input network resonates, and its slope tilted the transimpedance from the drains to RFOUT across the four two-tone frequencies. The input balun's shunt capacitors now set that tilt for ss_cold, and the CS gates carry no tuning capacitor of their own. The higher drive raised the CS drain peak, so the CG tap moved from 0.70 to 0.65 of VDDPA.

### Trap study

`make trap-study` draws and extracts the core, patches copies of the project, and runs the twotone and zcg benches at the three corners with `signoff sim`, each run in its own folder and at most two at once. It then rewrites the tables below and the datasheet's trap figure. Three variants patch pa_cell, which the extracted core replaces, so they run on the schematic alone: removed (both trap capacitors of every cell taken out), detuned_low and detuned_high (the capacitors scaled to move the resonance 20% down with 29.35 um squares, or up with 19.52 um squares). The variant open writes every trap down-bond in trap_l as 0.45 uH in place of 0.45 nH, which moves each trap's series resonance to about 0.13 GHz and leaves the traps open at 2f0. It changes no cell of the core, so it runs beside the baseline on both the schematic and the extracted core. The netlist of each run is read from the cells that signoff handed it, and an extracted run whose cells do not name the project's extraction of pa_array fails the study.

<!-- trap-run: generated by doc/tables.py from doc/results/trap_study.csv -->
The trap study's figures come from make trap-study at commit 174e03b.
<!-- end trap-run -->

The trap's worth is the rise of imd3_asym when the trap is taken out, against the baseline on the same netlist:

<!-- trap-worth: generated by doc/tables.py from doc/results/trap_study.csv -->
| Netlist | Trap taken out by | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| schematic | removed | +0.36 dB | +0.09 dB | -0.08 dB |
| schematic | open | +0.35 dB | +0.08 dB | -0.08 dB |
| extracted | open | +0.22 dB | +0.11 dB | +0.26 dB |
<!-- end trap-worth -->

On the schematic, opening the bonds and removing the capacitors give the same zcg_2f0 and nearly the same asymmetry. On the present design the trap is worth a few tenths of a dB on either netlist, far less than the 0.6 to 0.7 dB it was worth on the schematic before the networks were retuned for the drawn core (commit 64eebb3, first-cut review finding 1). The input balun now sets the tilt of the RC feedback's loop gain across the two-tone frequencies so that it offsets the devices' own asymmetry (doc/failures.rst, "Sideband tilt from the feedback loop"), and that offset covers much of what the trap used to remove. On the drawn core two more things limit the trap. The coupling of OUT to the CS drains ("IMD3 asymmetry added by the drawn core") is untouched by it, and the drawn CG rail carries about 0.84 pF a half of wiring capacitance to VSS, OUT and the CS drains (merged extraction), which the schematic lacks and which holds the gate's 2f0 impedance at 9 to 10 ohm with the traps open, against 17 to 24 ohm on the schematic (the open lines of zcg_2f0 below). How much of the smaller worth each cause accounts for has not been separated.

<!-- trap: generated by doc/tables.py from doc/results/trap_study.csv -->
| Variant | Netlist | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| baseline | schematic | imd3_asym | 0.05 dB | 0.38 dB | 0.28 dB |
| baseline | schematic | imd3 | -40.48 dBc | -40.58 dBc | -40.30 dBc |
| baseline | schematic | imd3_lower_3db_dbc | -29.10 dBc | -29.31 dBc | -29.35 dBc |
| baseline | schematic | imd3_upper_3db_dbc | -29.05 dBc | -28.93 dBc | -29.63 dBc |
| baseline | schematic | zcg_envelope | 5.81 ohm | 5.81 ohm | 5.80 ohm |
| baseline | schematic | zcg_2f0 | 2.40 ohm | 2.82 ohm | 1.98 ohm |
| baseline | extracted | imd3_asym | 0.47 dB | 0.78 dB | 0.22 dB |
| baseline | extracted | imd3 | -40.22 dBc | -39.66 dBc | -40.42 dBc |
| baseline | extracted | imd3_lower_3db_dbc | -27.75 dBc | -27.99 dBc | -28.25 dBc |
| baseline | extracted | imd3_upper_3db_dbc | -27.28 dBc | -27.21 dBc | -28.03 dBc |
| baseline | extracted | zcg_envelope | 5.82 ohm | 5.82 ohm | 5.81 ohm |
| baseline | extracted | zcg_2f0 | 2.25 ohm | 2.49 ohm | 1.95 ohm |
| removed | schematic | imd3_asym | 0.41 dB | 0.46 dB | 0.20 dB |
| removed | schematic | imd3 | -40.52 dBc | -40.22 dBc | -40.59 dBc |
| removed | schematic | imd3_lower_3db_dbc | -29.14 dBc | -29.77 dBc | -29.24 dBc |
| removed | schematic | imd3_upper_3db_dbc | -28.73 dBc | -29.31 dBc | -29.03 dBc |
| removed | schematic | zcg_envelope | 5.76 ohm | 5.76 ohm | 5.76 ohm |
| removed | schematic | zcg_2f0 | 20.32 ohm | 23.49 ohm | 17.35 ohm |
| detuned_low | schematic | imd3_asym | 0.00 dB | 0.28 dB | 0.33 dB |
| detuned_low | schematic | imd3 | -40.50 dBc | -40.48 dBc | -40.13 dBc |
| detuned_low | schematic | imd3_lower_3db_dbc | -29.28 dBc | -29.48 dBc | -29.51 dBc |
| detuned_low | schematic | imd3_upper_3db_dbc | -29.27 dBc | -29.20 dBc | -29.84 dBc |
| detuned_low | schematic | zcg_envelope | 5.83 ohm | 5.84 ohm | 5.83 ohm |
| detuned_low | schematic | zcg_2f0 | 3.89 ohm | 4.46 ohm | 3.35 ohm |
| detuned_high | schematic | imd3_asym | 0.16 dB | 0.51 dB | 0.08 dB |
| detuned_high | schematic | imd3 | -40.53 dBc | -40.68 dBc | -40.84 dBc |
| detuned_high | schematic | imd3_lower_3db_dbc | -28.94 dBc | -29.18 dBc | -29.20 dBc |
| detuned_high | schematic | imd3_upper_3db_dbc | -28.79 dBc | -28.67 dBc | -29.29 dBc |
| detuned_high | schematic | zcg_envelope | 5.79 ohm | 5.80 ohm | 5.79 ohm |
| detuned_high | schematic | zcg_2f0 | 3.53 ohm | 2.79 ohm | 4.36 ohm |
| open | schematic | imd3_asym | 0.40 dB | 0.45 dB | 0.20 dB |
| open | schematic | imd3 | -40.49 dBc | -40.23 dBc | -40.57 dBc |
| open | schematic | imd3_lower_3db_dbc | -29.14 dBc | -29.78 dBc | -29.25 dBc |
| open | schematic | imd3_upper_3db_dbc | -28.74 dBc | -29.33 dBc | -29.05 dBc |
| open | schematic | zcg_envelope | 5.88 ohm | 5.91 ohm | 5.85 ohm |
| open | schematic | zcg_2f0 | 20.41 ohm | 23.61 ohm | 17.41 ohm |
| open | extracted | imd3_asym | 0.69 dB | 0.88 dB | 0.49 dB |
| open | extracted | imd3 | -40.13 dBc | -39.74 dBc | -40.23 dBc |
| open | extracted | imd3_lower_3db_dbc | -27.57 dBc | -28.10 dBc | -27.93 dBc |
| open | extracted | imd3_upper_3db_dbc | -26.88 dBc | -27.22 dBc | -27.45 dBc |
| open | extracted | zcg_envelope | 5.90 ohm | 5.93 ohm | 5.87 ohm |
| open | extracted | zcg_2f0 | 9.43 ohm | 10.27 ohm | 8.78 ohm |
<!-- end trap -->

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the corners, outside CI, from studies/crossings.toml, on the extracted core with every other block a schematic. The system bench there runs kowda_ctrl through d_cosim. ss_hot_low is ss at 85 C with 1.62 V and 3.0 V, ff_hot_low is ff at 85 C with 1.62 V and 3.0 V, ff_cold_high is ff at -40 C with 1.98 V and 3.6 V, and the rc crossings move the resistors and capacitors against the transistors at 1.8 V, 3.3 V and 27 C. Rows without a limit in studies/crossings.toml are printed only.

<!-- crossings: generated by doc/tables.py from doc/results/crossings.csv -->
| Bench | Row | ss_hot_low | ff_hot_low | ff_cold_high | tt_rc_high | tt_rc_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| bias_op | iref | 22.11 uA | 25.03 uA | 22.97 uA | 20.19 uA | 25.51 uA | 24.28 uA | 20.71 uA |
| bias_op | bias_vdd_current | 617.2 uA | 693.9 uA | 653.9 uA | 568.6 uA | 715.4 uA | 658.2 uA | 591.8 uA |
| bias_op | vgcs | 1.08 V | 1.01 V | 0.97 V | 1.00 V | 1.06 V | 1.10 V | 0.95 V |
| bias_op | drain_loop_overshoot | 0.12 % | 0.22 % | 0.35 % | 0.17 % | 0.79 % | 0.22 % | 0.19 % |
| bias_op | replica_drain | 0.77 V | 0.86 V | 1.15 V | 0.97 V | 0.94 V | 0.70 V | 1.22 V |
| cell_op | cs_rating_off | 1.10 V | 1.18 V | 1.36 V | 1.24 V | 1.23 V | 0.93 V | 1.53 V |
| cell_op | cs_drain | 0.76 V | 0.87 V | 1.16 V | 0.96 V | 0.96 V | 0.71 V | 1.22 V |
| cell_op | cs_saturation_margin | 0.26 V | 0.42 V | 0.86 V | 0.56 V | 0.56 V | 0.36 V | 0.78 V |
| compression | op1db | 16.69 dBm | 16.82 dBm | 18.16 dBm | 17.24 dBm | 17.87 dBm | 17.57 dBm | 17.21 dBm |
| compression | cs_rating | 1.16 V | 1.27 V | 1.57 V | 1.36 V | 1.37 V | 1.09 V | 1.65 V |
| compression | cs_vdg_rating | 1.31 V | 1.25 V | 1.42 V | 1.31 V | 1.31 V | 1.47 V | 1.60 V |
| compression | pae | 25.63 % | 24.17 % | 28.23 % | 28.17 % | 26.39 % | 28.80 % | 25.24 % |
| detector | detector | 0.53 dB | 0.43 dB | 0.81 dB | 0.48 dB | 0.48 dB | 0.59 dB | 0.43 dB |
| sparam | gain | 14.77 dB | 15.06 dB | 16.01 dB | 15.87 dB | 15.18 dB | 15.33 dB | 16.18 dB |
| sparam | stability_k | 1.17 | 1.21 | 1.23 | 1.17 | 1.22 | 1.23 | 1.15 |
| sparam | stability_delta | 0.73 | 0.73 | 0.73 | 0.73 | 0.73 | 0.73 | 0.73 |
| startup | startup | 0.13 us | 0.10 us | 0.07 us | 0.10 us | 0.09 us | 0.14 us | 0.07 us |
| system | function | 16.16 dB | 15.37 dB | 15.95 dB | 16.90 dB | 15.31 dB | 15.30 dB | 17.25 dB |
| system | replica | 4.14 % | 0.03 % | 2.08 % | 1.98 % | 0.42 % | 1.74 % | 0.45 % |
| system | iq | 56.01 mA | 62.12 mA | 58.29 mA | 50.70 mA | 65.03 mA | 60.84 mA | 52.00 mA |
| system | iq_all | 56.01 mA | 62.12 mA | 58.29 mA | 50.70 mA | 65.03 mA | 60.84 mA | 52.00 mA |
| system | array_current | 55.03 mA | 60.81 mA | 56.98 mA | 49.75 mA | 63.68 mA | 59.56 mA | 50.99 mA |
| system | replica_signed | -4.14 % | -0.03 % | 2.08 % | -1.98 % | -0.42 % | -1.74 % | -0.45 % |
| zcg | zcg_envelope | 7.53 ohm | 7.44 ohm | 6.91 ohm | 7.11 ohm | 7.23 ohm | 7.14 ohm | 7.18 ohm |
| zcg | zcg_2f0 | 3.04 ohm | 2.25 ohm | 2.23 ohm | 3.00 ohm | 2.25 ohm | 2.24 ohm | 3.00 ohm |
<!-- end crossings -->

VDD and VDDPA move independently, so five more crossings split them. Each is named by its process and temperature, then by the levels of VDD and VDDPA in that order: ss_hot_high_low is ss at 85 C with VDD at 1.98 V and VDDPA at 3.0 V, ss_cold_high_low the same at -40 C, tt_high_low is tt at 27 C with 1.98 V and 3.0 V, ff_hot_low_high is ff at 85 C with 1.62 V and 3.6 V, and ss_cold_low_high is ss at -40 C with 1.62 V and 3.6 V. Each process keeps its own resistors and capacitors, as at the other crossings.

<!-- split: generated by doc/tables.py from doc/results/crossings.csv -->
| Bench | Row | ss_hot_high_low | ss_cold_high_low | tt_high_low | ff_hot_low_high | ss_cold_low_high |
|---|---|---|---|---|---|---|
| bias_op | iref | 22.97 uA | 20.19 uA | 23.02 uA | 25.03 uA | 19.15 uA |
| bias_op | bias_vdd_current | 661.6 uA | 575.2 uA | 658.4 uA | 687.6 uA | 518.2 uA |
| bias_op | vgcs | 1.10 V | 1.07 V | 1.05 V | 0.98 V | 1.03 V |
| bias_op | drain_loop_overshoot | 0.12 % | 0.15 % | 0.18 % | 0.28 % | 0.20 % |
| bias_op | replica_drain | 0.76 V | 0.72 V | 0.79 V | 1.19 V | 1.05 V |
| cell_op | cs_rating_off | 1.10 V | 0.94 V | 1.07 V | 1.52 V | 1.27 V |
| cell_op | cs_drain | 0.76 V | 0.71 V | 0.79 V | 1.22 V | 1.05 V |
| cell_op | cs_saturation_margin | 0.26 V | 0.36 V | 0.38 V | 0.78 V | 0.71 V |
| compression | op1db | 16.86 dBm | 17.27 dBm | 17.19 dBm | 17.71 dBm | 17.77 dBm |
| compression | cs_rating | 1.16 V | 1.07 V | 1.17 V | 1.66 V | 1.45 V |
| compression | cs_vdg_rating | 1.34 V | 1.35 V | 1.36 V | 1.59 V | 1.34 V |
| compression | pae | 25.08 % | 30.64 % | 27.17 % | 24.58 % | 30.40 % |
| detector | detector | 0.53 dB | 0.67 dB | 0.65 dB | 0.48 dB | 0.70 dB |
| sparam | gain | 14.86 dB | 16.19 dB | 15.45 dB | 15.36 dB | 16.26 dB |
| sparam | stability_k | 1.18 | 1.18 | 1.20 | 1.20 | 1.17 |
| sparam | stability_delta | 0.73 | 0.73 | 0.73 | 0.73 | 0.73 |
| startup | startup | 0.09 us | 0.08 us | 0.08 us | 0.10 us | 0.15 us |
| system | function | 16.21 dB | 17.00 dB | 16.14 dB | 15.59 dB | 17.09 dB |
| system | replica | 4.00 % | 3.39 % | 1.31 % | 1.11 % | 2.92 % |
| system | iq | 60.11 mA | 51.96 mA | 59.54 mA | 61.49 mA | 46.94 mA |
| system | iq_all | 60.11 mA | 51.96 mA | 59.54 mA | 61.49 mA | 46.94 mA |
| system | array_current | 59.07 mA | 51.05 mA | 58.33 mA | 60.15 mA | 46.07 mA |
| system | replica_signed | -4.00 % | -3.39 % | -1.31 % | 1.11 % | -2.92 % |
| zcg | zcg_envelope | 7.53 ohm | 7.00 ohm | 7.22 ohm | 7.28 ohm | 6.82 ohm |
| zcg | zcg_2f0 | 3.04 ohm | 2.98 ohm | 2.64 ohm | 2.26 ohm | 2.99 ohm |
<!-- end split -->

With 1 mohm in place of the board's 2 ohm on VCG (a true 0 ohm stalls ngspice), at the three corners:

<!-- damping: generated by doc/tables.py from doc/results/crossings.csv -->
| Bench | Row | tt_vcg0 | ss_cold_vcg0 | ff_hot_vcg0 |
|---|---|---|---|---|
| evenmode | stability_even | 1.056e-06 | 1.319e-06 | 9.358e-07 |
| zcg | zcg_envelope | 4.11 ohm | 4.02 ohm | 4.18 ohm |
| zcg | zcg_2f0 | 2.64 ohm | 2.98 ohm | 2.26 ohm |
<!-- end damping -->

One case misses there and is listed in signoff/pending. The quiescent current is 65.03 mA at tt with the resistors low against 65 mA, because the array current follows the reference resistor. A 0.3% longer degeneration resistor in bias_ref gave 64.80 mA there in a scratch run (doc/failures.rst, "Quiescent current after the retune") and is not yet taken in. The replica reading, trimmed against the sense string at test, lies within 4.2% at every crossing (worst -4.14% at ss_hot_low). With the supplies split, the replica's drain in cs_bias stays within 20 mV of the array's CS drains (bias_op, and a scratch copy of the system bench that probes both). OP1dB is at least 16.78 dBm (ss_hot_low), the CS drain peak at most 1.67 V (ff_hot_low_high) and the CS drain-to-gate peak at most 1.59 V, so the margins table above holds at every crossing.

### Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy of the project, where it must fail the check named beside it.

| Fault | Slip | Caught by |
|---|---|---|
| trap_bond_unit | every trap down-bond written 4.5 nH in place of 0.45 nH | zcg_2f0 |
| balun_return_vss | output balun returned to VSS in place of TGND | stability_k |
| ctrl_break_short | break counter loaded with 1 in place of 0, so the break lasts three cycles in place of four | logic_bench |
| trap_cap_off_rail | trap capacitor straps drawn 1.5 um short of their CG rail vias, in the layout | LVS of the core (signoff/kowda_core.toml) |

trap_bond_unit is the circuit fault that moves the model. On the design of commit 07733d4, in a scratch copy, with the model and model_check benches run by `signoff sim` on the extracted core, the modelled asymmetry rose from 1.33 to 1.38 dB at tt and the transistors' from 1.27 to 1.39 dB, and the model rose by about 0.05 dB at ss_cold and ff_hot as well. No model row fails under it, and doc/model.rst gives the figures at every corner.

## Adaptive CG bias

In the adaptive mode the CG rails follow the output envelope instead of the divider. cg_track senses the envelope with a pair of thick-oxide rectifiers on MIM taps of the drains, and mirrors their current above its rest value into the feedback node of a driver. The driver is a native follower, 2 mm wide at 8 mA, under a wide-band error amplifier, with a 15 ohm and 100 pF snubber on its output. It holds the rails at 0.55 VDDPA at rest, a lower tap of the same divider, and raises them with the envelope. A tail on the rectifier pair limits the rise to about 0.3 V, below the divider's tap.

The law comes from the tap study below. A lower CG gate gives the CG drain room at the envelope's peaks but takes headroom and current from the CS devices, so at every corner the best law starts low and only rises. It lifts OP1dB over the fixed tap by about 0.3 dB at tt, ss_cold and ff_hot, and the low rest level lowers the array's quiescent current by about 5 mA, which pays for the driver. No law of the CG gate alone reaches the 1 dB aim (doc/failures.rst, "Raising OP1dB by 1 dB").

A 16 mm native switch joins the rails to VCG whenever ADAPT or BIAS_EN is low, so that the fixed mode and the CS-off state see the divider and the off-chip 220 nF as before. The switch sits at the VCG pad, and 1 mm of 150 um met5 strap joins it to the rails' entry. The strap's 0.62 nH keeps the switch's junction capacitance off the rails' common node near 4 GHz, where 2 pF there took the Rollett K below 1.

The mode is selected through kowda_ctrl, and never changes with the bias on:

| Signal | Kind | Rule |
|---|---|---|
| MODE | input pin, VDD levels | 1 for the adaptive mode, 0 for the fixed divider, through a two-flop synchroniser |
| ADAPT | on-chip output from a flop | loads the synchronised MODE only while BIAS_EN is low, holds from the last two edges of the reference wait until BIAS_EN falls, and is cleared by RST_N |

A change of MODE with the bias on waits until BIAS_EN is low again, for example after EN falls. The system bench runs the mode from reset with MODE high (system_adapt).

The mode is a first cut at tt. Its rows are the project's own, run on the extracted core at tt only, and its corners, mismatch and drawing are later work. The table sets each figure beside the fixed-bias mode's from the same run.

The mode lifts OP1dB by flattening the gain curve, not by adding output. Its small-signal gain is about 0.2 dB lower than the fixed mode's, because the low rest level lowers the array current, and from compression up its output at one input lies within a few hundredths of a dB of the fixed mode's (adapt_pout_gain). The driver's own supply current takes about two points of PAE, and the envelope drive's lag of about 19 degrees at 50 MHz leaves the asymmetry higher than the fixed mode's. The replica reads the fixed mode's bias, so the tester reads REP with MODE low (datasheet, tester procedure). The 1 dB aim stays open in signoff/pending.

With the mode off, the block still costs the fixed mode a little. Its switch and strap put 0.75 ohm in the CG rails' shared path, which raises the envelope impedance by about 1.3 ohm, and its taps add 16 fF to each drain. Against the signoff run before cg_track (the `.ci/run` of commit fc8b7ab), OP1dB at tt fell from 17.71 to 17.59 dBm, PAE from 28.4 to 27.7% and the envelope impedance rose from 5.82 to 7.13 ohm (the results table above, the `.ci/run` of commit eaa0753).

<!-- mode: generated by doc/tables.py from doc/results/kowda.csv -->
| Figure | Limit | Fixed bias | Adaptive | Adaptive bench |
|---|---|---|---|---|
| Output 1 dB compression point at 1.85 GHz in the adaptive mode | at least 14 dBm | 17.59 dBm | 17.97 dBm | compression_adapt |
| PAE at compression in the adaptive mode, with the driver's own supply current (stretch) | at least 25 % | 27.72 % | 25.71 % | compression_adapt |
| Upper minus lower IMD3, magnitude, 50 MHz spacing at 1.85 GHz, 3 dB below the adaptive mode's own OP1dB | at most 1.5 dB | 0.53 dB | 0.87 dB | twotone_adapt |
| IMD3, worse sideband, 50 MHz spacing at 1.85 GHz, 6 dB below the adaptive mode's own OP1dB | at most -25 dBc | -40.37 dBc | -40.38 dBc | twotone_adapt |
| CG gate impedance of each half from 1 to 100 MHz, driver on, at every rail level from rest to the clamp | at most 8 ohm | 7.13 ohm | 7.65 ohm | zcg_adapt |
| CG gate impedance of each half from 2.8 to 4.0 GHz, driver on, at every rail level from rest to the clamp | at most 8 ohm | 2.65 ohm | 2.59 ohm | zcg_adapt |
| Gain from 1.4 to 2.0 GHz in the adaptive mode | at least 11 dB | 15.55 dB | 15.12 dB | sparam_adapt |
| Rollett K factor from 0.1 to 6 GHz in the adaptive mode | at least 1 | 1.19 | 1.16 | sparam_adapt |
| Quiescent current from both supplies in the adaptive mode, from reset through kowda_ctrl | at most 65 mA | 57.35 mA | 63.45 mA | system_adapt |
| Whole circuit from reset and enable with MODE high, CW gain at 1.85 GHz | at least 11 dB | 16.22 dB | 16.01 dB | system_adapt |
| Peak CS drain voltage in the adaptive mode, up to 3 dB past compression and with the CS off | at most 1.8 V | 1.36 V | 1.31 V | compression_adapt |
| Peak CS drain-to-gate voltage in the adaptive mode, up to 3 dB past compression and with the CS off | at most 1.8 V | 1.30 V | 1.39 V | compression_adapt |
| Peak CG drain-to-source voltage in the adaptive mode, up to 3 dB past compression and with the CS off | at most 10.5 V | 5.42 V | 5.54 V | compression_adapt |
| Peak CG gate-to-source voltage in the adaptive mode, up to 3 dB past compression and with the CS off | at most 5.5 V | 1.86 V | 1.85 V | compression_adapt |
| OP1dB of the adaptive mode over the fixed mode's at 1.85 GHz, from one deck, against half the 0.30 dB that the tap study gives the best rising law at tt | at least 0.15 dB | | 0.38 dB | compression_adapt |
| Output power of the adaptive mode over the fixed mode's at one input, 3 dB past the fixed mode's 1 dB point, from one deck | at least 0 dB | | 0.01 dB | compression_adapt |
| The 1 dB raise of OP1dB that the adaptive mode aims at (stretch) | at least 1 dB | | 0.38 dB, missed | compression_adapt |
| Supply current of cg_track at the adaptive mode's OP1dB, which the PAE above includes | at most 15 mA | | 12.20 mA | compression_adapt |
| Magnitude of the S-parameter determinant from 0.1 to 6 GHz in the adaptive mode | at most 1 | | 0.73 | sparam_adapt |
| CG gate swing over the output envelope at 10 MHz, two tones at 1.85 GHz 3 dB below the adaptive mode's own OP1dB | at least 0.02 V/V | | 0.10 V/V | envelope |
| CG gate swing over the output envelope at 50 MHz, two tones at 1.85 GHz 3 dB below the adaptive mode's own OP1dB | at least 0.02 V/V | | 0.11 V/V | envelope |
| Envelope gain at 50 MHz spacing over that at 10 MHz | at least 0.7 | | 1.12 | envelope |
| Lag of the CG gate behind the output envelope at 10 MHz spacing | at least -30 deg and at most 30 deg | | 2.56 deg | envelope |
| Lag of the CG gate behind the output envelope at 50 MHz spacing | at least -30 deg and at most 30 deg | | 18.74 deg | envelope |
| Largest departure of the CG rail from its settled level from 30 ns after a 5 mA, 1 ns kick, over the first peak, under a CW tone 3 dB past the adaptive mode's own compression point | at most 0.1 | | 0.00 | kick |
<!-- end mode -->

### Tap study

`make tap-study` moves the CG rails by a fixed offset from the divider's tap, with the VCG pin, the CS bias and the replica left on the tap, and runs the compression and two-tone benches at the three corners and at the split supplies. The last figure gives, at each corner, the OP1dB of the best law that rests at each offset and only rises, taken step by step from the same staircases, over the fixed tap's own OP1dB. The study ran before cg_track existed, on the rails wired straight to the pin.

<!-- tap-run: generated by doc/tables.py from doc/results/tap_study.csv -->
The tap study's figures come from make tap-study at commit dc451be, extracted core.
<!-- end tap-run -->

<!-- tap: generated by doc/tables.py from doc/results/tap_study.csv -->
| Figure | Corner | -0.10 VDDPA | -0.05 VDDPA | +0.00 VDDPA | +0.05 VDDPA | +0.10 VDDPA |
|---|---|---|---|---|---|---|
| OP1dB | tt | 17.73 dBm | 17.82 dBm | 17.71 dBm | 17.52 dBm | 17.26 dBm |
| OP1dB | ss_cold | 16.45 dBm | 17.00 dBm | 17.10 dBm | 17.02 dBm | 16.81 dBm |
| OP1dB | ff_hot | 18.41 dBm | 18.32 dBm | 18.13 dBm | 17.89 dBm | 17.55 dBm |
| OP1dB | tt_high_low | 16.95 dBm | 17.30 dBm | 17.34 dBm | 17.21 dBm | 16.94 dBm |
| OP1dB | ff_hot_low_high | 18.09 dBm | 18.04 dBm | 17.87 dBm | 17.67 dBm | 17.32 dBm |
| PAE at OP1dB | tt | 30.75 % | 30.13 % | 28.42 % | 26.41 % | 24.22 % |
| PAE at OP1dB | ss_cold | 30.22 % | 32.32 % | 31.73 % | 30.22 % | 27.96 % |
| PAE at OP1dB | ff_hot | 28.91 % | 27.29 % | 25.28 % | 23.18 % | 20.84 % |
| PAE at OP1dB | tt_high_low | 28.15 % | 28.99 % | 28.10 % | 26.46 % | 24.15 % |
| PAE at OP1dB | ff_hot_low_high | 28.66 % | 27.32 % | 25.45 % | 23.53 % | 21.06 % |
| CS drain peak | tt | 1.09 V | 1.23 V | 1.37 V | 1.51 V | 1.65 V |
| CS drain peak | ss_cold | 0.80 V | 0.95 V | 1.08 V | 1.20 V | 1.33 V |
| CS drain peak | ff_hot | 1.37 V | 1.52 V | 1.68 V | 1.83 V | 1.96 V |
| CS drain peak | tt_high_low | 0.91 V | 1.05 V | 1.18 V | 1.31 V | 1.43 V |
| CS drain peak | ff_hot_low_high | 1.37 V | 1.52 V | 1.67 V | 1.82 V | 1.96 V |
| IMD3 asymmetry | tt | 0.46 dB | 0.48 dB | 0.46 dB | 0.46 dB | 0.45 dB |
| IMD3 asymmetry | ss_cold | 0.60 dB | 0.75 dB | 0.76 dB | 0.73 dB | 0.71 dB |
| IMD3 asymmetry | ff_hot | 0.20 dB | 0.22 dB | 0.22 dB | 0.23 dB | 0.26 dB |
| IMD3 asymmetry | tt_high_low | 0.32 dB | 0.41 dB | 0.44 dB | 0.44 dB | 0.44 dB |
| IMD3 asymmetry | ff_hot_low_high | 0.28 dB | 0.26 dB | 0.24 dB | 0.25 dB | 0.26 dB |
| IMD3 at 6 dB back-off | tt | -39.61 dBc | -39.97 dBc | -40.22 dBc | -40.20 dBc | -39.82 dBc |
| IMD3 at 6 dB back-off | ss_cold | -38.80 dBc | -39.19 dBc | -39.73 dBc | -40.09 dBc | -40.16 dBc |
| IMD3 at 6 dB back-off | ff_hot | -39.93 dBc | -40.27 dBc | -40.42 dBc | -40.28 dBc | -39.80 dBc |
| IMD3 at 6 dB back-off | tt_high_low | -40.07 dBc | -40.36 dBc | -40.30 dBc | -39.93 dBc | -39.27 dBc |
| IMD3 at 6 dB back-off | ff_hot_low_high | -39.51 dBc | -39.91 dBc | -40.20 dBc | -40.26 dBc | -39.96 dBc |
| OP1dB of the best rising law from this rest, over the fixed tap | tt | 0.30 dB | 0.14 dB | 0.00 dB | -0.19 dB | -0.45 dB |
| OP1dB of the best rising law from this rest, over the fixed tap | ss_cold | 0.34 dB | 0.16 dB | 0.03 dB | -0.07 dB | -0.29 dB |
| OP1dB of the best rising law from this rest, over the fixed tap | ff_hot | 0.35 dB | 0.20 dB | 0.00 dB | -0.25 dB | -0.58 dB |
| OP1dB of the best rising law from this rest, over the fixed tap | tt_high_low | 0.29 dB | 0.12 dB | 0.00 dB | -0.13 dB | -0.40 dB |
| OP1dB of the best rising law from this rest, over the fixed tap | ff_hot_low_high | 0.36 dB | 0.18 dB | 0.00 dB | -0.20 dB | -0.56 dB |
<!-- end tap -->

## Tester reading

The tester selects the detector and, with the RF off, reads TEST once it has settled (the zero, V_zero; the datasheet's tester procedure), then at 10 dBm output (the one-point trim, V_det), and converts every later reading with one fixed law, the same at every corner:

P = 10 dBm + 10 n log10((V - V_zero) / (V_det - V_zero)), with n = 1.3.

The law is kept in kowda/detector.py. The detector row's figure is the worst over the detector bench's steps inside 0 to 14 dBm. At ss_cold and ff_hot the highest of those steps lies below 14 dBm, where the error is largest, so there the figure understates the error at the top of the range.

The array quiescent current is read from REP with SEL_REP high. The sense string's absolute value moves with the resistor corner, so the tester first forces I_trim = 90 uA into TEST with TSEL at 10 before BIAS_EN, while the replica is still off, and reads V_trim (the datasheet's tester procedure). Then:

I_array = 640 REP I_trim / V_trim. The law is kept in kowda/replica.py, and the system bench holds the reading to 5% at every corner (the project's own row `replica`) and at every crossing.

## Running it

Two commands set up and run a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages into build/venv, draws and extracts the core, compiles kowda_ctrl, then runs the whole circuit from reset and enable at tt (the system bench, with kowda_ctrl in Icarus) and prints its figures |
| `make test` | installs the Python packages, runs pytest, draws and extracts the core, compiles kowda_ctrl, prints signoff/pending, then runs `signoff run` on every configuration in signoff/ |

`signoff` is the project's sign-off tool and must be installed. It judges every row of the specification, and only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. ngspice, with the SKY130 kit under $PDK_ROOT, runs the benches, and Magic, netgen and KLayout draw and check the core. Icarus Verilog runs kowda_ctrl, on its own and inside ngspice through d_cosim, and OpenROAD-flow-scripts ($FLOW_HOME) with Yosys and OpenROAD takes it to a routed sky130hd layout. scikit-rf computes the stability factors and matplotlib draws the datasheet's curves. The packages live in a venv because Debian's own Python refuses pip installs (.ci/run installs python3-venv where it is missing).

While designing, one bench runs at one corner with `signoff sim signoff/kowda.toml BENCH --corner tt` (or ss_cold, ff_hot), and `--schematic` runs it on the schematic core. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core, extracts it, merges the fingers and checks the merge at DC |
| `make layout-png` | redraws doc/pa_array.png |
| `make trap-study` | draws and extracts the core, runs the trap study above into doc/results/trap_study.csv, and rewrites its tables and the datasheet's trap figure |
| `make crossings` | the crossings above, into doc/results/crossings.csv |
| `make tap-study` | the CG rails moved from the divider's tap at the three corners and the split supplies, into doc/results/tap_study.csv |
| `make routes` | the core's drop and current-density tables from the last whole signoff run, into doc/results/core_drop.csv and core_density.csv |
| `make tables` | rewrites the tables of the README and the datasheet from doc/results |
| `make sweep` | the model over spacing and centre frequency, and against the transistors with and without the trap, into doc/results/sweep.csv (tt) |
| `make imd3-sweep` | the transistor two-tone from 12 dB back-off into compression at tt, into doc/results/imd3_sweep.csv |
| `make plots` | redraws the datasheet's curves in doc/plots from the last whole `signoff run signoff/kowda.toml` and the studies' values |
| `make flow` | kowda_ctrl through the OpenROAD flow alone, under build/flow |
| `make rtl` | compiles kowda_ctrl for the system bench's d_cosim |
| `make corners`, `make cell-op` | the short benches at ss_cold and ff_hot, and one cell's operating points |

On the extracted core, one run of each bench took these wall times within `signoff run signoff/kowda.toml` in the `.ci/run` of commit eaa0753 on 8 cores, read from its run folders as the time from the first to the last file written: system_adapt about 1370 s, system about 860 s, kick 450 s, compression_adapt 390 s, detector 340 to 400 s, envelope 300 s, twotone_adapt 280 s, compression 215 to 270 s, model_check 230 to 250 s, twotone 195 to 215 s for each corner and mismatch sample, flow 175 s, model 170 s, bias_op 60 s, evenmode about 25 s, startup 10 s and logic 6 s. sparam, zcg and their adaptive runs write their records within a few seconds, after the kit's load. The spec check of signoff/kowda.toml took 1369 s, set by system_adapt, and its faults 36 s, and the whole `.ci/run` took 27 min 31 s in a fresh clone on 8 cores, with an empty HOME and the system Python. The tabled values of doc/results/kowda.csv and kowda_core.csv come from that run.

## Corners

| Corner | Process | VDD | VDDPA | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 3.3 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | 3.0 V | -40 C | high |
| ff_hot | ff | 1.98 V | 3.6 V | 85 C | low |

## Repository

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the chip top |
| rtl/ | kowda_ctrl and its self-checking testbench |
| flow/ | kowda_ctrl's OpenROAD flow settings, constraints and timing script |
| layout/ | the core's Magic script, its DC check, its picture and its drop and current-density tables |
| benches/ | ngspice testbenches, the board model and the Python post scripts |
| kowda/ | the IMD3 and noise model, measurement code (spectrum, stability, detector law, replica law) and the finger merge |
| studies/ | the crossings, the trap study, the tap study, the model's sweep and the datasheet's two-tone sweep, run outside CI |
| tests/ | pytest tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and its curves, the model's description, the design review, the design failures, the values behind the tables, and the generators of the tables and curves |

## Reference

S. Jin, M. Kwon, K. Moon, B. Park and B. Kim, "Control of IMD Asymmetry of CMOS Power Amplifier for Broadband Operation Using Wideband Signal", IEEE Transactions on Microwave Theory and Techniques, vol. 61, no. 10, October 2013. Section II gives the IMD3 expressions and the role of the CG gate's impedance at the envelope frequency and at 2f0, and section III the second-harmonic trap beside each unit cell.
