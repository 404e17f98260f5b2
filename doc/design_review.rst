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
     - A current kick into both CG rails and the drain centre tap, with the ringing held to a tenth of the first peak. The board's damping resistor is also run at 0 ohm once. That run was made at tt only, with a scratch copy of the board (ringing ratio 1.6e-6, envelope impedance 2.15 ohm, schematic); the other corners stay with the crossings on the pending list.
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
     - startup bench and row; system bench, which measures gain in the first window after READY.
   * - 6
     - At 3 dB back-off each half cuts off at the envelope peaks, which a Taylor expansion at the bias point cannot follow.
     - serious
     - Coefficients fitted over the swing at the compared back-off, and the model solved at that drive.
     - model_agreement row (the model is not built yet and is listed as pending).
   * - 7
     - The drawn core's impedance row would have been the project's own to edit.
     - serious
     - The core's limits are locked together with the work that draws it.
     - lock check of the core's configuration (the core is not drawn yet and is listed as pending).
   * - 8
     - VCG settles about 3.5 ms after VDDPA rises, long after READY.
     - minor
     - VDDPA must be present for 4 ms before EN, and READY means only that the bias is up.
     - datasheet power-up section (not written yet); the system bench starts from the operating point with VDDPA present.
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
     - Held. The law I = 640 REP / 11.2 kohm is kept in kowda/replica.py and given in the README. The sense string mixes n+ diffusion and res_high_po so that its spread offsets the replica's own drift. The system bench compares the reading with the array's own current at every corner, against a 5% tolerance. The reading is within 2.9% at the three corners (system bench, schematic). At crossings where the resistors move alone (tt with resistors high or low) it was off by up to 13% in scratch runs of the bias blocks, which stays on the pending list.
     - system bench, the project's own row replica.
