Design review
=============

The plan was reviewed before any circuit existed, from the specification and the plan alone, and again later by a second reading of the same two documents. Each finding below was worked by hand and is closed by the fix shown and by the row, bench or run that covers it. Rows are those of the locked limits, benches are those of ``signoff/kowda.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A CG device of 90/0.5 um at 5.5 mA with its body at VSS left the CS drain near 0.4 V at tt and near 0.1 V at the OP1dB current peak, so the CS devices sat in triode.
     - serious
     - CG of 320 um a cell (since widened to 640 um for IMD3 symmetry, as the design failures record), four times the CS width, tap near 0.75 VDDPA, ratio set from one cell's operating points at ss_cold with 2.5 times the quiescent current and at ff_hot with the CS off.
     - cs_rating row, whose figure includes the CS-off state; gain and op1db rows; the cell_op bench at ss_cold and ff_hot (results in the README).
   * - 2
     - A beta multiplier scaling as 1/(mobility x R^2) gave 0.5 times the typical array current at ss_cold, so OP1dB fell to about 12 dBm. 22 mA of bias a half could not carry 35 mA of fundamental.
     - serious
     - 7 mA a cell (56 mA), a reference resistor whose temperature coefficient offsets mobility, and a pnp correction current in cs_bias if ss_cold still falls short. OP1dB at ss_cold is 15.4 dBm on the schematic (compression bench), so no pnp correction was added.
     - op1db row at every corner; iq row; compression at ss_cold and ff_hot run once outside CI (README).
   * - 3
     - The centre-tapped baluns hide the even mode from the two-port S-parameters, so K and delta pass whether or not the even mode is stable, and the VCG bond resonates with the traps near 1.1 GHz inside the feedback loop.
     - serious
     - A current kick into both CG rails and the drain centre tap, with the ringing held to a tenth of the first peak. The board's damping resistor is also run at 0 ohm once. That run was made at tt only, with a scratch copy of the board (ringing ratio 1.6e-6, envelope impedance 2.15 ohm, schematic); ``make crossings`` later ran evenmode and zcg with 1 mohm in place of the 2 ohm at tt, ss_cold and ff_hot (ringing ratio at most 9.9e-7, envelope impedance 2.19 ohm, schematic core).
     - evenmode bench, stability_even row.
   * - 4
     - Both halves' second-harmonic trap currents returned through the shared VSS bonds, 14 ohm at 4.0 GHz for each half.
     - serious
     - Every trap has its own down-bond to the package ground TGND, the zcg bench drives both rails in phase, and the off-chip capacitor is 220 nF.
     - zcg bench, zcg_envelope and zcg_2f0 rows.
   * - 5
     - READY rose with BIAS_EN while VGCS was still at VSS, and the start-up row timed a VDD ramp from its start.
     - serious
     - READY 64 cycles after BIAS_EN. The start-up time is the worst of a REF_EN step at steady VDD and two VDD ramps timed from 95% of VDD.
     - startup bench and row; system bench, which runs kowda_ctrl through d_cosim and measures gain in the first window after READY; the logic bench, which checks the 256 and 64 cycles.
   * - 6
     - At 3 dB back-off each half cuts off at the envelope peaks, which a Taylor expansion at the bias point cannot follow.
     - serious
     - Coefficients fitted over the swing at the compared back-off, and the model solved at that drive.
     - model_agreement row, met on the extracted core at the three corners. The model bench sweeps the devices over the swing it solves and solves the two-tone at large signal by harmonic balance.
   * - 7
     - The drawn core's impedance row would have been the project's own to edit.
     - serious
     - The core's limits are locked together with the work that draws it.
     - lock check of signoff/kowda_core.toml, which includes the locked core limits.
   * - 8
     - VCG settles about 3.5 ms after VDDPA rises, long after READY.
     - minor
     - VDDPA must be present for 4 ms before EN, and READY means only that the bias is up.
     - Power-up section of the datasheet; the system bench starts from the operating point with VDDPA present.
   * - 9
     - Ten mismatch samples of a 5-minute two-tone run exceeded the CI budget.
     - minor
     - OP1dB by bisection on short cw windows, faults aimed at short benches.
     - CI run time.
   * - 10
     - The OP1dB and voltage tables disagreed (5.0 V peak against 17.5 dBm).
     - minor
     - 1.84 V a side and 5.1 V peak.
     - op1db row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tying the CG body to its source removes about 0.5 V of body effect at ff_hot, so with the CS off its drain rises to about 2.2 V, and a lower divider ratio does not recover it. The plan's fallback narrows the divider window.
     - serious
     - Held. One cell's operating points showed no window at all with the body tied to the source. The CG bodies stay at VSS, and a 20 kohm bleed from each CS drain to VSS keeps the CG conducting with the CS off, which opens the window to 0.585 to 0.755 of VDDPA (cell_op bench with scratch sweeps of its tap ratio, schematic). The tap is 0.70.
     - cell_op bench, cs_rating row.
   * - 2
     - Neighbouring trap down-bonds carry in-phase 2f0 current, and their mutual inductance moves the trap resonance from 3.4 to about 2.4 GHz, so the 2f0 impedance exceeds 8 ohm at 4.0 GHz while uncoupled models pass.
     - serious
     - Held. trap_l carries the mutual inductance of the down-bonds of each half. The bonds are 0.45 mm long at 0.25 mm pitch, with the two halves on opposite sides of the core, which puts each half's even-mode resonance at 3.37 GHz at tt (scratch .ac of the rails, schematic). The zcg bench gives 1.8 to 2.5 ohm from 2.8 to 4.0 GHz over the three corners.
     - zcg bench, zcg_2f0 row.
   * - 3
     - The even-mode row compares only the ringing from 30 to 40 ns with the first peak, so a mode that grows slowly from a small start passes.
     - serious
     - Held. The evenmode bench runs to 102 ns and compares successive late windows. It prints no decay_ratio when the ringing grows, so the row fails.
     - evenmode bench, stability_even row.
   * - 4
     - No row judges the replica reading, and with every resistor 14% low REP reads 1.16 times nominal while the array draws 1.35 times.
     - serious
     - Held. The law I = 640 REP / 11.2 kohm is kept in kowda/replica.py and given in the README. The sense string mixes n+ diffusion and res_high_po so that its spread offsets the replica's own drift. The system bench compares the reading with the array's own current at every corner, against a 5% tolerance. The reading is within 2.9% at the three corners (system bench, schematic). At the crossings where the resistors move alone or against the transistors the reading is off by 10 to 27% (``make crossings``, schematic core), which stays on the pending list as replica_crossings. The law was later trimmed against the sense string with a current forced into TEST before BIAS_EN (datasheet, tester procedure), and the reading is within 4.3% at the three corners and the twelve crossings (system bench, extracted core).
     - system bench, the project's own row replica.

Review of the first cut and of the drawn core
---------------------------------------------

The first cut and the work that draws the core were reviewed by reading the plan, the built circuits and benches, with a few short scratch runs. Figures marked extracted were run on the merged extraction of the drawn core, with every other block a schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With both trap capacitors of every cell removed, the IMD3 asymmetry at tt rose from 0.70 to 1.40 dB (twotone, schematic), and nothing in the project showed the trap's part in the headline.
     - serious
     - A design study patches copies of the project without the trap and with it detuned by 20% either way, and runs twotone and zcg at the three corners.
     - ``make trap-study``, whose tables are in the README. On the design of that time, without the trap the asymmetry was 1.41, 1.56 and 1.11 dB at tt, ss_cold and ff_hot, against 0.73, 0.98 and 0.36 dB with it (schematic). At commit 64eebb3 the trap was worth 0.61, 0.51 and 0.71 dB on the schematic (0.82, 1.07 and 0.43 dB with it, 1.43, 1.58 and 1.14 dB removed), and 0.15, 0.13 and 0.12 dB on the extracted core (1.31, 1.23 and 1.25 dB with it, 1.46, 1.37 and 1.37 dB with every trap bond written 0.45 uH). On the drawn core the asymmetry stays within 1.5 dB at every corner even with the traps open. At commit 174e03b, with both baluns retuned for the drawn core, the trap was worth 0.35, 0.08 and -0.08 dB on the schematic and 0.22, 0.11 and 0.26 dB on the extracted core, because the input balun's tilt of the feedback loop now offsets much of the devices' own asymmetry (README, trap study).
   * - 2
     - No row held the CG device's drain-to-source and gate-to-source voltages or the CS device's drain-to-gate voltage, and the plan's 5.5 V limit on the CG gate-to-drain voltage is stricter than the kit's documented range. With BIAS_EN low while the input is still driven, the CS gate swings below VSS under a drain at up to 1.67 V.
     - serious
     - The compression bench prints each peak over the eight cells up to 3 dB past the OP1dB input, and again with the CS off, at rest and with that input applied.
     - Project rows cg_vds_rating (10.5 V), cg_vgs_rating (5.5 V) and cs_vdg_rating (1.8 V). cs_vdg_rating was missed with the CS off and the input applied, and is now met with gate_short (review of the drawn core's resistance, density and supplies, finding 4).
   * - 3
     - ``make deps`` called the system pip, which Debian refuses as an externally managed environment, so a fresh machine could not run the benches.
     - serious
     - The packages are installed into a venv under build/, with python3-venv installed where it is missing, and the post scripts and pytest run from it.
     - ``.ci/run`` in a fresh clone with an empty HOME and the system Python.
   * - 4
     - The CS replica in cs_bias sat at another drain voltage than the array's CS devices, and a single 2 um finger carried 10% less current per micron than the 80 um device in the kit's model. The mirror ran 16%, 8% and 29% high at tt, ss_cold and ff_hot (scratch deck of bias_ref, cs_bias and one cell).
     - serious
     - The replica is 8 um in four 2 um fingers, and an amplifier holds its drain at a reference that follows the array's CS drains. The mirror error is 1.4%, 4.7% and -0.6% (the same scratch deck).
     - iq, function and replica rows on the system bench; the project row bias_loop on the loop's step response (bias_op).
   * - 5
     - The system bench read the array current through the top's output route resistors, which the extracted core replaces.
     - minor
     - The board model carries a 0 V source in the VDDPA bond, and the bench subtracts the divider and the replica mirror from its current.
     - replica row on the system bench.
   * - 6
     - Magic extracts one device for every finger, 1,344 MOSFETs against the schematic's 16, which would put the long benches past their time limits.
     - serious
     - The core is signed off on its own extraction, Magic's netlist with each device's fingers merged back into one device and every capacitor kept.
     - ``make layout``, whose DC check compares the merged and per-finger netlists; tests/test_merge.py; LVS of the core.
   * - 7
     - A capacitance-only extraction gives the CG rails and the trap routes no resistance or inductance, so the impedance rows could not see them.
     - serious
     - rcgp and rcgn in the top are set from the drawn rail, 37.3 squares of met5 from the VCG entry to the far cell (1.06 ohm), and trap_l carries 58 pH of trap route for each cell. The TRAP ports are drawn at the 250 um pitch that trap_l assumes. The later review of the drawn core added the CG gate straps to rcgp and rcgn (1.26 ohm) and the bonds' coupling across the halves to trap_l (findings 6 and 7 there).
     - zcg_envelope and zcg_2f0 rows, and the core's zcg row, on the extracted core.
   * - 8
     - A command bench sees only the cells of its own list, and the two-tone deck included the schematic of pa_array itself, so the headline could have been judged on the schematic while marked extracted.
     - serious
     - pa_array is in the two-tone bench's cell list, no deck includes its schematic, and the two-tone runner fails on any redefined subcircuit.
     - Two-tone tests in tests/test_benches.py; the two-tone rows on the extracted core.
   * - 9
     - Natural trap slips (a 0.10 mm bond pitch, the plan's 1.0 nH, the return on VSS) stayed under 8 ohm, so a planted fault built on them would not be caught.
     - serious
     - A unit slip in the bond inductance (0.45n written as 4.5n) gives 9.94, 11.12 and 9.20 ohm at tt, ss_cold and ff_hot (zcg, extracted).
     - Fault trap_bond_unit on zcg_2f0.
   * - 10
     - Once the core is drawn, a patch to pa_cell changes nothing that is simulated, so the trap study would show no effect.
     - serious
     - The capacitor variants run with ``signoff sim --schematic``. The variant open writes every trap bond in trap_l as 0.45 uH, which leaves the traps open at 2f0 and applies to both netlists, and each run's netlist is read from the cells file of its run folder.
     - ``make trap-study``; tests/test_trap_study.py. At commit 64eebb3, with the traps open, zcg_2f0 was 18.7, 21.6 and 16.0 ohm at tt, ss_cold and ff_hot on the schematic (18.6, 21.5 and 15.9 ohm with the capacitors removed), but 7.7, 8.2 and 7.4 ohm on the extracted core, where the drawn CG rail's wiring capacitance holds it down. On the extracted core the zcg_2f0 row therefore missed open traps at tt and ff_hot. At commit 174e03b, with the CG tap at 0.65 of VDDPA, the open traps gave 9.4, 10.3 and 8.8 ohm there, so the row catches them at every corner, by 0.8 ohm at ff_hot.
   * - 11
     - Probes inside the core change their names once it is extracted.
     - minor
     - The CS drains are named nets of pa_array (xcell0_mid to xcell7_mid) on the schematic and labelled so in the layout, so one name serves both netlists.
     - compression bench on the extracted core.
   * - 12
     - model_agreement at 1 dB cannot tell a model that prints a constant from one that follows the circuit.
     - minor
     - The signed difference is printed beside the magnitude, and ``make sweep`` compares model and transistors with and without the trap at 10, 25 and 50 MHz spacing.
     - model_check bench; ``make sweep``. The first model, solved order by order, did not follow the trap on the schematic core (1.26 against 1.29 dB with and without it, where the transistors give 0.73 and 1.41 dB). The harmonic-balance model with the CG charges gives 0.90 and 1.21 dB (doc/model.rst, Following the trap). Under the fault trap_bond_unit the model rises by about 0.05 dB at every corner where the transistors rise by 0.07 to 0.19 dB (model and model_check benches, extracted core, doc/model.rst, Trap fault).
   * - 13
     - IMD3 falls about 4 dB for each dB of back-off between 3 and 6 dB, so a model solved at another drive than the transistors cannot be compared with them.
     - minor
     - The model bench finds OP1dB with the two-tone bench's own CW search and sets the model's tone power so that its total output is OP1dB minus 3 dB.
     - model and model_check benches.
   * - 14
     - A decoded output of kowda_ctrl could glitch into an analog switch, which a zero-delay bench cannot see.
     - minor
     - Every output of kowda_ctrl is taken straight from a flop.
     - rtl/kowda_ctrl.sv; the logic bench compares every output at every cycle.
   * - 15
     - Once kowda_ctrl is on chip, the enables are internal nets and the pad models belong on the logic's own inputs.
     - minor
     - The chip top kowda_top holds kowda_ctrl, and the board model for the system bench has its bonds on CLK, RST_N, EN, TSEL and READY.
     - system bench at the three corners.

Review of the drawn core's resistance, density and supplies
------------------------------------------------------------

The drawn core, its layout script, the merged extraction and the bias blocks were read for what a capacitance-only extraction and corners with both supplies moving together cannot show, with scratch runs of the compression and system benches. Figures marked extracted were run on the merged extraction with every other block a schematic. The signoff run named below is ``signoff run signoff/kowda.toml`` at commit c6fc5e0, whose values are in doc/results/kowda.csv.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each CS source reached the VSS rail through about 97 um of 10 um met2, and the 20 um met5 rail ran up to 880 um to the VSS port, so by hand the sources sat 14 to 29 mV above the VSS that cs_bias's replica sees. By the CS device's gm/ID that is 5 to 10% less cell current than every extracted row assumed, and REP read high by as much.
     - serious
     - A via column on every CS stripe, the sources raised across the device's width on met2 and met3 to a 70 um VSS rail of met3, met4 and met5. The drop at rest is 2.9 to 4.8 mV at tt, and the mean (72 mohm) is carried under the core's sources in kowda.spice.
     - The drop table of the README (``make routes``, from the route figures of ``make layout`` and the compression runs of the signoff run), every row of that run with the 72 mohm in place.
   * - 2
     - The CS drain strap (0.7 um of met2) carried about 30% of the cell current sideways, about 3.1 mA/um at tt at rest and 4.0 mA/um at ff_hot 3 dB past compression, against the kit's 2.8 mA/um for met2 at a junction temperature of 90 C. The CS source strap and the 1.4 um CG source strap came close to 3 mA/um too.
     - serious
     - No CS strap carries current sideways, and the CG source strap is 2.9 um. With the junction taken at 94 C and the limits derated to 86%, the worst average is the output rail's 6.1 mA/um against 8.7 mA/um, and every other strap and via array is under 70% of its limit.
     - The density table of the README (``make routes``).
   * - 3
     - cs_bias held its replica's drain one lvt pfet below VDD, while the array's CS drains follow VCG and so VDDPA. With VDD at 1.98 V and VDDPA at 3.0 V (ss, 85 C) the replica drain sat at 1.25 V against the array's 0.89 V, REP read 10% high and OP1dB fell to 14.00 dBm. A pfet input pair could not take a common mode near 1.4 V from VDD at 1.62 V.
     - serious
     - The drain reference is the source of one CG finger at the cell's current density on the filtered VCG tap, fed from a VDDPA mirror that starves it when the bias is off, with a bleed that then holds it near VSS. The drain amplifier is an lvt nfet pair folded into pfet cascodes, compensated across the replica. The replica drain now lies within 20 mV of the array's at every corner and split supply (bias_op and a probe copy of the system bench).
     - Project row bias_loop (bias_op); the split-supply crossings of ``make crossings`` with OP1dB, REP, the quiescent current and the CS drain-to-gate peak (README).
   * - 4
     - With BIAS_EN low and an input 3 dB past compression still applied, the CS gates swung about 0.7 V below VSS under off-state drains at up to 1.67 V, so the drain-to-gate peak was 2.04 V at tt and 2.41 V at ff_hot against 1.8 V. The compression bench took that case from rest only, which the chip never does first.
     - serious
     - gate_short, a 120 um nfet_01v8 across INP and INN closed from an inverter of BIAS_EN, moves no node that the off-chip capacitor holds. The compression bench also runs a BIAS_EN fall with a 1 ns edge under the input 3 dB past compression and takes the peak from the edge on. The peak is 1.41, 1.10 and 1.72 V at tt, ss_cold and ff_hot (signoff run). The open switch adds 61 fF to each gate, which the tuning of balun_in allows for.
     - Project row cs_vdg_rating at the three corners in CI, and the same row at every crossing and split supply in ``make crossings``.
   * - 5
     - When closed, gate_short's gate-to-channel voltage reaches VDD plus the 0.06 V that the channel swings below VSS, 2.04 V at ff_hot (scratch transient, extracted).
     - minor
     - None. Every thin-oxide gate of the VDD domain sees up to VDD, 1.98 V at ff_hot, and the 0.06 V more lasts only while an input is left on with the bias off.
     - Recorded in doc/failures.rst (Gate short sized against its loading).
   * - 6
     - All eight TRAP ports stand in one row, the inner pair 260 um apart, but trap_l counted no mutual inductance between the halves, so the trap resonance was read several percent high.
     - minor
     - trap_l has the cross-half terms from the same filament formula (each bond about 0.70 nH in the even mode in place of 0.60 nH), and each bond's series resistance is 1.63 ohm, which keeps its Q at 10 at 3.7 GHz.
     - zcg_2f0 row, 2.32, 2.59 and 1.99 ohm at tt, ss_cold and ff_hot (signoff run).
   * - 7
     - The CG gates reached their rail through 0.23 um of met1 over about 106 um, about 3 ohm a cell and 0.8 ohm a half that the zcg rows did not see.
     - minor
     - A 2 um met1 gate strap and 4 um risers, 0.79 ohm a cell and 0.20 ohm a half, carried in rcgp and rcgn (1.26 ohm).
     - zcg_envelope and zcg_2f0 rows, and the core's own zcg row.
   * - 8
     - The datasheet gave the CG divider 3.1 kohm, where its Thevenin resistance is 3.47 kohm, and timed the tester's first step from SEL_DET, which is a net inside the chip.
     - minor
     - The datasheet gives 0.76 ms (0.87 ms with the resistors high) and what the 4 ms wait leaves, and times the first step in CLK cycles from the edge that samples TSEL.
     - Datasheet, Power-up and Tester procedure.

Review of the margins on the drawn core
---------------------------------------

The output and input networks, the CG tap and the model were read against the extracted core's own impedances, with scratch .ac runs of copies of the sparam deck and scratch runs of the compression, two-tone and model benches. The signoff run named below is ``signoff run signoff/kowda.toml`` at commit 0f72be6, on the merged extraction with every other block a schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The output balun was tuned on the schematic, and the drawn core's 0.5 pF more on each drain left its load capacitive. OP1dB was 14.23 dBm at ss_cold and 14.05 dBm at ss_hot_low, within 0.05 dB of the row there, and PAE 16.1% at tt.
     - serious
     - Primary halves of 3.6 nH with no capacitor across the drains. OP1dB is 17.71, 17.10 and 18.13 dBm at tt, ss_cold and ff_hot, and PAE 28.4% at tt (signoff run).
     - op1db and pae rows, and the margins table of the README with OP1dB at every crossing (``make crossings``).
   * - 2
     - About 0.55 dB of the 1.31 dB asymmetry at tt was linear: the RC feedback's loop gain peaks where the input network resonates, and its slope tilted the transimpedance from the drains to RFOUT across the four two-tone frequencies.
     - serious
     - The input balun's shunt capacitors (1.71 pF) set the tilt so that it offsets the devices' own asymmetry at ss_cold, and the gates carry no capacitor. The asymmetry is 0.46, 0.76 and 0.22 dB at tt, ss_cold and ff_hot, and 0.50 dB at worst under mismatch (signoff run).
     - imd3_asym and imd3_asym_mismatch rows, and the margins table.
   * - 3
     - With the higher drive the CS drain peak rose to 1.73 V at ff_hot with the tap at 0.667 of VDDPA, against the design's aim of 0.1 V inside the 1.8 V rating.
     - serious
     - The tap is 0.65 of VDDPA, twenty units of 760 ohm, which keeps the divider's Thevenin resistance and so its settling. The peak is 1.68 V at ff_hot (signoff run) and at most 1.67 V at the crossings.
     - cs_rating row, and the margins table.
   * - 4
     - At the retuned drive the model's harmonic-balance solve no longer settled at some points of its band grid, and the model bench exited without a figure, which fails every model row.
     - serious
     - A failed solve raises the drive in steps from zero, halving a step that fails, and each drive search starts every solve from the drive before it.
     - model_asym, model_asym_sweep and model_agreement rows; tests/test_model.py.
   * - 5
     - The input network is tuned off its match for the tilt, so the worst input return loss from 1.4 to 2.0 GHz is 9.0, 9.4 and 9.3 dB at tt, ss_cold and ff_hot (sparam S-parameters of the signoff run). No row holds the input match.
     - minor
     - None. At 1.85 GHz the return loss is 12.2, 14.3 and 10.5 dB at tt, ss_cold and ff_hot, and no gate tuning recovers the match without giving up the offset (doc/failures.rst, "Asymmetry on the input side").
     - Recorded in doc/failures.rst ("Sideband tilt from the feedback loop").
   * - 6
     - The tilt follows the MIM corner, about 0.4 dB between ss_cold and ff_hot, so no one tuning nulls the linear part at every corner, and the modelled asymmetry reaches 1.32 dB at 1.5 GHz and 50 MHz spacing at ss_cold.
     - minor
     - None. The tuning is set for ss_cold, where the devices' own asymmetry is largest. model_asym_sweep (a stretch row) stays in signoff/pending.
     - imd3_asym at the three corners; model_asym_sweep.
   * - 7
     - With the tilt offsetting most of the devices' asymmetry, the trap is worth 0.35, 0.08 and -0.08 dB on the schematic and 0.22, 0.11 and 0.26 dB on the extracted core at tt, ss_cold and ff_hot (``make trap-study`` at commit 174e03b), against 0.6 to 0.7 dB on the schematic before.
     - minor
     - None. The trap still holds the CG gate's 2f0 impedance to about 2 ohm, which the zcg_2f0 row requires, and the README's trap study says what limits its worth.
     - zcg_2f0 row; ``make trap-study``.

Review of the adaptive CG bias
------------------------------

The second mode, cg_track with its control and benches, was reviewed at commit 0001099 by a reader who had no part in its design, from the specification, the plan, the paper's section II and the built block and benches, with scratch runs of the compression, sparam, zcg and system benches and of scratch decks built from them (extracted core, tt unless a corner is named). The findings below are the reader's, with the fix taken for each and the run that covers it. The signoff run named below is the ``.ci/run`` of the commit that closes this work, on the merged extraction with every other block a schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The mode's OP1dB gain comes from a flatter gain curve, not from more output. Step by step the adaptive staircase's output is never more than 0.04 dB above the fixed staircase's at tt, while its small-signal gain is 0.19 dB lower and its PAE about 2 points lower.
     - serious
     - No circuit fix: the tap study shows that no law of the CG gate alone gives more output (doc/failures.rst, "Raising OP1dB by 1 dB"). The compression bench now prints the small-signal gain's change and the output at one input 3 dB past the fixed mode's 1 dB point, a row holds that output at or above the fixed mode's, and the README and the datasheet say what the mode gives.
     - adapt_pout_gain, adapt_op1db_gain and adapt_op1db_aim rows (compression_adapt).
   * - 2
     - cs_bias and the replica stay referenced to VCG while the rails rest at 0.55 VDDPA, so the array rests about 5 mA lower in the adaptive mode and REP over-reads it by about 9%.
     - serious
     - None in the circuit: the lower array current is what pays for the driver within the 65 mA of the quiescent current row. The tester reads REP with MODE low (datasheet, tester procedure), and the README and the datasheet say that REP reads the fixed mode's bias.
     - replica row (fixed mode); system_adapt prints its own REP error.
   * - 3
     - system_adapt took the array current from the VDDPA bond without cg_track's 11 mA, so its array current and REP error were wrong.
     - minor
     - The system bench reads every device of cg_track on VDDPA and takes their current out of the bond's.
     - system and system_adapt.
   * - 4
     - The block costs the fixed mode even when off: the switch and strap put 0.75 ohm in the path that both halves share, so zcg_envelope rose from 5.82 to about 7.1 ohm, and the envelope taps on the drains cost OP1dB and PAE.
     - minor
     - The taps were cut from 53 fF to 20 fF over 75 fF to ground, 16 fF on each drain, for the same share of the swing. The costs at the signoff run are given in the README. A wider switch and strap were not tried.
     - zcg_envelope, op1db and pae rows at three corners.
   * - 5
     - The rectifier pair's 300 uA tail did not limit the rails in practice: they were still rising at 9 dBm of input, and a scratch sweep of the current drawn from fb took them to 2.70 V, far above the divider's tap.
     - minor
     - The tail is 16 um, so the rails rise at most about 0.31 V above rest however hard the drive (scratch deck of cg_track with the drains swung to 12 V), under the tap. zcg_adapt steps the rails from rest to 0.33 V above it.
     - adapt_zcg_envelope and the adaptive rating rows.
   * - 6
     - No row showed the driver loop stable: evenmode runs in the fixed mode only, and sparam_adapt cannot see the even mode.
     - serious
     - The kick bench, merged after the reviewed commit, kicks the rails with 5 mA for 1 ns on top of a CW tone 3 dB past the mode's compression and holds the late ringing under a tenth of the first peak.
     - adapt_kick row (kick).
   * - 7
     - At ff_hot the driver draws 15.2 mA at rest and PAE falls to 22.2%, and the quiescent current would be about 74 mA. The driver's bias comes from VDDPA over a res_high_po.
     - minor while the mode is specified at tt
     - None yet. The README lists it with the mode's corners as later work.
     - none at ff_hot.
   * - 8
     - With VDD lost while the mode was on, the level shifter's latch held the mode on: the switch stayed open and VDDPA still drew 12 mA.
     - minor
     - Two keepers of a few uA tip the latch to handback when both of its pull-downs are off. With VDD ramped to 0 the rails return to VCG and VDDPA draws 0.72 mA (scratch deck at tt).
     - scratch run only.
   * - 9
     - The datasheet had no MODE pin and no adaptive mode, and doc/failures.rst cited a README section that did not exist.
     - minor
     - Both written.
     - none.

Review of the tester procedure
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The zero was read 200 ns after SEL_DET, before TEST settled. The detector row's figure omits the range's top at two corners.
     - serious
     - Zero read once settled; span stated.
     - detector bench at ss_cold and ff_hot; none for the settling.
