Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that closed it. Entries under the drawn core were run on the extracted core, every other entry on the schematic. Each figure was printed by the bench named in its entry, run with ``signoff sim`` at the corner given, or by a scratch deck of the one block where the entry says so. Scratch decks are not kept in the project.

Power cell and core
-------------------

Divider window closed
   With the CS off at ff_hot, the CG source floated to within 0.36 V of VCG, so the tap had to stay at or below 0.61 of VDDPA, while CS saturation at ss_cold with 2.5 times the quiescent current needed at least 0.58. A 20 kohm res_high_po bleed from each CS drain to VSS keeps the CG conducting with the CS off. The window is now 0.585 to 0.755 and the tap is 0.70 (cell_op bench and scratch sweeps of its tap ratio).

Isolated p-well fallback
   Tying the CG body to its source removes the body effect, which raises the CS-off drain voltage more than it helps saturation. With the body at the source the window vanished (0.558 needed, 0.50 allowed, in a scratch copy of the cell_op bench). The fallback was dropped in favour of the bleed, and the CG bodies stay at VSS.

Gain short with 2 kohm feedback
   Feedback loading held the gain to 12.8 to 14.1 dB at tt (sparam bench). The feedback resistor is now 3 kohm, which gives about 16 dB.

K below zero from 3.4 to 4.8 GHz
   The input and output return currents shared the 0.25 nH of the VSS bonds, so the output fed back into the input (sparam bench, K of -0.35 at every corner). The output balun's secondary now returns to TGND instead of VSS, and K is 1.19 at tt.

Even-mode oscillation near 6.3 GHz
   Above its resonance the trap is inductive, and together with the shared CS source bond the CG stage showed a negative resistance in the even mode, which the two-port S-parameters cannot see (evenmode bench). A 130 ohm and 1.27 pF snubber from each CG gate to VSS damps it.

K below zero at 7.6 GHz
   After the snubber, the common mode of the CS gates was fed only through the bias filter capacitor and the input balun's leakage inductance (sparam bench). 65 ohm in the input balun's centre tap damps it.

Trap resonance near 2.5 GHz
   With 1 mm trap bonds at 0.1 mm pitch, the in-phase mutual inductance added 0.6 to 0.8 nH a bond, and the shared package ground another 0.4 nH, so the second-harmonic short moved well below 2f0 (scratch .ac runs of the core's CG rails). The bonds are now 0.45 mm long at 0.25 mm pitch, and the even-mode resonance of each half is 3.37 GHz at tt.

Array current too close to the limit
   With 4 um CS fingers against the 2 um replica device in cs_bias, the mirrored current ran 13% high and the whole circuit drew 63.9 mA against 65 mA at tt (system bench). The CS device now uses 40 fingers of 2 um like the replica, and the circuit drew 58.7 mA (60.5 mA once the CG device was widened, as below).

IMD3 asymmetry at ss_cold
   With a CG device of 320 um, the upper IMD3 sideband at 3 dB back-off stood 1.53 dB above the lower at ss_cold (1.18 dB at tt, twotone bench). Most of the asymmetry built up between the CS drains and the CG drains. The CS drains' even-mode impedance at 50 MHz is the CG device's own source impedance, 5.5 ohm, which left 40 mV of envelope on them at tt (scratch .ac and two-tone probes of the top). Retuning the trap, shorting the CS gates, the drains or the CG rails at the envelope or at 2f0, and changing the feedback each moved the asymmetry by 0.1 dB or less, or made it worse. The CG device is now 640 um, which brings the CS drains to 3.6 ohm and the asymmetry to 1.02 dB at ss_cold and 0.70 dB at tt (twotone bench), at a cost of about 0.3 dB of OP1dB and 1.8 mA of quiescent current.

Off state
~~~~~~~~~

CS gates driven below VSS with BIAS_EN low
   With BIAS_EN low, cs_bias pulls VGCS to VSS, and an input 3 dB past compression still swung the CS gates about 0.7 V below VSS under drains that the CG's subthreshold current through the bleed holds at 1.37 V at tt and 1.67 V at ff_hot. The CS drain-to-gate peak was 2.04 V at tt, 2.41 V at ff_hot and 1.57 V at ss_cold against 1.8 V, from rest with BIAS_EN low (compression bench, extracted). With VDD at 1.62 V and VDDPA at 3.6 V it was 2.41 V at ff 85 C and 1.99 V at ss -40 C (the same bench in a scratch copy of the crossings). Run as a BIAS_EN fall with a 1 ns edge from the biased and driven state, the case gave 2.03, 2.41 and 1.57 V, because the edge itself adds nothing and the settled off state sets the peak.

CG gate tap against the off-state drains
   A scratch sweep of the compression bench with VCG forced at 0.65, 0.70 and 0.75 of VDDPA gave peaks of 1.90, 2.04 and 2.11 V at tt (extracted), so the tap alone cannot close the row. VCG also sits on the off-chip 220 nF through the divider's 3.47 kohm, so a change there acts only about a millisecond after the edge. Holding VGCS just under threshold in the off state was estimated to leave about 2.1 V at ff_hot, and pulling the drains lower would need milliamps of bleed in every cell. None of these was taken further.

Gate short sized against its loading
   gate_short closes an nfet_01v8 across INP and INN, driven from an inverter of BIAS_EN, while BIAS_EN is low. Its resistance against the balun's source impedance sets the gate swing that is left, and its capacitance loads the gates in normal operation. A 100 um switch left 0.06 V of swing at tt and peaks of 1.42 V at tt, 1.73 V at ff_hot and 1.74 V at ff 85 C with VDD at 1.62 V and VDDPA at 3.6 V, where the switch's gate drive is lowest (scratch BIAS_EN fall under 4, 5 and 6 dBm, extracted). The switch is 120 um, which gives 1.41 V at tt, 1.72 V at ff_hot, 1.10 V at ss_cold, 1.73 V at that ff split and 1.46 V at ss -40 C with the same supplies (compression bench, extracted, the splits in a scratch copy of the crossings). Open, it adds 61 fF from each gate to AC ground (scratch .ac of the block at tt). The gain rose by 0.04 dB at tt (sparam), and the IMD3 asymmetry rose from 1.27 to 1.31 dB at tt and from 1.16 to 1.26 dB at ff_hot, with no change at ss_cold (twotone, extracted). A 60 um switch gave 1.22 dB at ff_hot. The 120 um switch with the input balun's 0.31 pF tuning capacitor cut to 0.28 pF gave 1.19 dB at ff_hot and 1.28 dB at tt, with the gain and input match of the design before the switch (twotone and sparam on scratch copies, extracted), so most of the cost is the detuned input and not the switch's junctions. The tuning capacitor is now 0.28 pF.

Margins on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~

Output balun tuned for the schematic
   The output balun's 4.458 nH primary halves and 0.14 pF across the drains were tuned on the schematic. The drawn core adds about 0.5 pF to each drain (184 fF to VSS, 138 fF to the CG rail and 180 fF to the CS drains a half, merged extraction), which left the drains' impedance capacitive, 100.8-26.9j ohm across the drains at tt against 96.5-17.8j ohm on the schematic (scratch .ac with a current across the drains in a copy of the sparam deck). OP1dB was 15.24 dBm and PAE 16.1% at tt (compression, extracted). A 0.09 pF drain capacitor, which restores the schematic's susceptance, gave 15.61 dBm and 17.6%. With the capacitor taken out and the primary halves at 4.0, 3.6 and 3.3 nH it gave 16.96, 17.64 and 18.09 dBm and 24.1, 28.0 and 30.8%, because the smaller primary also lowers the load while the drain swing limits (compression at tt, extracted, scratch copies). The asymmetry rose with it, to 1.53, 1.59 and 1.67 dB (twotone at tt, extracted), which the next entry explains and mends. The primary is 3.6 nH a half with no drain capacitor.

Sideband tilt from the feedback loop
   Part of the asymmetry is linear. The transimpedance from a current across the drains to RFOUT rose 0.28 dB from 1.825 to 1.875 GHz at tt, and its curvature over the four two-tone frequencies, (Z(2f2-f1) - Z(f2)) - (Z(2f1-f2) - Z(f1)) in dB, lifts the upper sideband by 0.55 dB whatever the devices do (scratch .ac as above). The tilt comes from the RC shunt feedback, whose loop gain peaks at the input network's resonance, which left a transimpedance dip near 1.6 GHz. The output balun moved it by less than 0.1 dB, and the input balun's tuning moves it directly. With the 3.6 nH output balun and the 0.65 tap, balun_in's shunt capacitors at 1.62 pF in place of 2.31 pF and its gate capacitor at 0.13 pF in place of 0.28 pF gave 0.78, 1.14 and 0.46 dB at tt, ss_cold and ff_hot, and 1.47 pF with the same gate capacitor 0.64, 0.98 and 0.33 dB (twotone, extracted, scratch copies). The linear term moves about 0.4 dB between ss_cold and ff_hot with the MIM corner (-0.02 and -0.38 dB with 1.47 pF), so no one tuning nulls it everywhere, and ss_cold, where the devices' own asymmetry is largest, sets the tuning. The gates now carry no capacitor and the shunt capacitors are 1.71 pF, which gives 0.47 dB at tt and 0.78 dB at ss_cold (twotone, extracted, scratch copy) and a worst input return loss across 1.4 to 2.0 GHz of 9.0, 9.4 and 9.3 dB at tt, ss_cold and ff_hot (sparam S-parameters of the signoff run at commit 0f72be6).

Modelled asymmetry across the band after the output retune
   The stretch row model_asym_sweep (at most 1 dB from 10 to 50 MHz spacing across 1.4 to 2.0 GHz) had three attempts on the retuned core. With the earlier output balun and 0.70 tap, 1.84 pF on the input primary and no gate capacitor met it at 0.69, 0.81 and 0.81 dB at tt, ss_cold and ff_hot ("Modelled asymmetry across the band", above), but that design left OP1dB at 14.51 dBm at ss_cold and PAE at 16.1%. With the 3.6 nH output balun and the 0.65 tap, 1.47 pF and a 0.13 pF gate capacitor gave 0.95, 1.30 and 0.74 dB (model bench, extracted), and the kept 1.71 pF with no gate capacitor gives 0.77, 1.32 and 0.59 dB (signoff run at commit 0f72be6). At ss_cold the largest value lies at 1.5 GHz and 50 MHz spacing (1.32 dB), near the input network's resonance, where the loop's tilt is steepest, and at 1.85 GHz it is 0.64 dB (model grid at ss_cold, scratch run from the bench's fitted devices). Moving the input resonance away from 1.5 GHz also moves the tilt at 1.85 GHz, on which the headline row's offset rests. That was not tried, and the row stays open at ss_cold. With cg_track present the row came to 0.77, 0.87 and 0.59 dB at tt, ss_cold and ff_hot (the ``.ci/run`` of commit eaa0753), met at every corner, and it left signoff/pending. Which of the block's loads on the core moved it was not isolated.

CG tap against the CS drain rating
   With the retuned output the CS drain peak at ff_hot rose with the drive, to 1.73 V with the tap at 0.667 of VDDPA (compression at ff_hot, extracted, scratch copy). At 0.65 it is 1.68 V at ff_hot and 1.67 V at ff_rc_high, and OP1dB is 17.19 dBm at ss_cold and 16.83 dBm at ss_hot_low, where VDDPA is 3.0 V (compression, extracted, scratch copies of the bench and of the crossings). The divider is now twenty units of 760 ohm with the tap seven units down, which keeps its Thevenin resistance at 3.47 kohm.

Bias
----

Reference hung at ss_cold
   The start-up release sensed the core's gate voltage, which sits at only 0.55 V in weak inversion, so the kick device stayed on and clamped the core at 1.3 uA (startup bench). The start-up now senses current with a half copy of the core held against a weak sink.

REF_EN edge stalled the transient
   The enable edge coupled through the long sink device and drove the kick node to 2.4 V (startup bench). A small series switch on REF_EN and long devices gated from VDD fixed it.

Operating point failed at ss_cold
   An nfet_01v8 of 0.42/20 um with the n+ diffusion resistor's diode stopped the operating point with a time step too small (bias_op bench). Two devices of l = 8 um in series replace it.

Core starved at ss_cold
   Core pfets of 4/2 um needed about 1.6 V of source-gate voltage, which left 0.63 times the current at ss_cold (bias_op bench). They are now 40/1 um in eight fingers.

VGCS settled too slowly
   A 20 kohm filter resistor settled VGCS to 1% in 1.19 us at ss_cold, against 1.28 us of wait (scratch transient of cs_bias). The resistor is now 10 kohm, which settles in 0.67 us.

Replica reading off by up to 11%
   With a sense resistor of one type, REP tracked the resistor spread rather than the array current (bias_op bench). The sense string is now 55% n+ diffusion and 45% res_high_po, whose spreads run in opposite directions at ss_cold and ff_hot, and the reading is within 2.9% at the three corners (system bench, once the replica's CG device was scaled with the cell's).

CS replica off the array's drain voltage
   The replica in cs_bias sat at its own drain voltage, and as a single 2 um finger it carried 10% less current per micron than the 80 um CS device at the same bias in the kit's model. The mirror ran 16.0%, 8.4% and 29.0% high at tt, ss_cold and ff_hot (scratch deck of bias_ref, cs_bias and one cell on cg_bias). The replica is now four 2 um fingers, and an amplifier holds its drain at a reference that follows the array's CS drains, which leaves 1.4%, 4.7% and -0.6%.

Drain loop too slow
   The first drain loop, with a 44 uA tail, settled VGCS to 1% in 1.43 us at ss_cold, and the system bench read 35.7 mA of quiescent current and REP 18% off there. A 176 uA tail settles in 0.95 us.

Drain reference on the wrong supply
   The drain reference was one lvt pfet below VDD, while the array's CS drains sit one CG gate-source voltage below VCG and follow VDDPA. With VDD at 1.98 V and VDDPA at 3.0 V the replica drain sat at 1.26 V against 0.89 V on the array's, and REP read 9.96% high (system bench at ss_hot_high_low, extracted core). The reference is now the source of one CG finger at the cell's current density on the filtered VCG tap. Its drain current comes from a VDDPA mirror of IREF at twice its sink, so that with IREF or BIAS_EN low the finger is starved and a bleed holds the reference near VSS instead of letting it float up towards VCG. The replica drain is now 0.884 V against the array's 0.877 V there. REP still reads 9.25% high, which is the sense string's own error: with high resistors at 85 C it is 15.4% above 11.2 kohm (scratch deck of the string), and the crossing ss_hot_low, whose drains already agreed, read 9.75%.

Drain amplifier out of headroom
   With the reference on VCG, the pfet input pair sees a common mode near 1.35 V from a 1.62 V supply. At ff and 85 C with VDDPA at 3.6 V its tail source was 0.15 V into triode and the replica drain sat 14 mV from the reference, and 17 mV at ss and -40 C (scratch deck of bias_ref, cs_bias and one cell on cg_bias, schematic). The amplifier is now an lvt nfet pair folded into pfet cascodes, which holds the drain within 1.2 mV of the reference at every corner (bias_op bench).

Folded drain loop oscillated
   The folded cascode with the old 176 uA tail and 5.4 pF put the replica drain into a 6.7 MHz oscillation of 0.17 V peak to peak (bias_op bench at tt, schematic). A 44 uA tail left 27.6% overshoot. Three times the compensation brought that to 4.5%, but VGCS then settled to 1% in 1.21 us at ss_cold against 1.28 us of wait (scratch enable step of bias_ref and cs_bias). A 1 kohm resistor in series with the 5.4 pF added a zero against the replica drain's pole, which left 0.3 to 8.9% overshoot (bias_op bench, every corner) and settled in 0.92 us.

REP read low at ss_cold
   With the 1 kohm zero the loop slewed the 5.4 pF at about 2 V/us after BIAS_EN, and REP, which lags VGCS through the sense string and the tester's load, read 6.09% low at ss_cold (system bench, extracted core). The compensation is now 1.1 pF of Miller capacitance from the replica drain to its gate. VGCS follows the loop at once, settles to 1% in 0.76 us (scratch enable step), and REP reads 3.61% low there.

Loop step hidden by the reference filter
   The reference no longer follows VDD, so the bench's 20 mV VDD step moved the replica drain by under 0.3 mV, and the overshoot, a ratio to that move, read -2173% at tt. A 20 mV step of VCG reaches the reference through the 36 ns filter, and the drain followed it with 0.2% overshoot at tt while a step of the reference itself gave 26.8% (bias_op bench, schematic, 44 uA tail without the zero). The bench now draws an 8 uA step from the reference, which moves it by about 17 mV at once.

Crossing rows
~~~~~~~~~~~~~

Replica ratio off the array
   Taken apart from the sense string, the replica's own ratio to the array ran from -2.3% at ss 85 C with VDD at 1.98 V and VDDPA at 3.0 V to +8.2% at ff_cold_high (scratch deck of the whole circuit at rest, extracted core). The 2:1 mirror of 1 um thick pfets, whose output sits about 1 V below VDDPA and its diode one source-gate voltage below it, read 0.7 to 4.8% high and grew with VDDPA. The single 2 um CS finger ran 4.6% low at ss_cold and 3.6% high at ff_cold_high against the 40-finger CS device at the same bias, two fingers half as much, and four a quarter (scratch operating point of the devices alone). The replica is now 1/20 of a cell in two fingers under a 4:1 mirror of 4 um long devices, and its ratio lies within -2.0 and +2.3% at the three corners and every crossing (the same scratch deck). It cost 0.17 mA of VDDPA current at tt (0.44 mA in place of 0.26 mA) and about 800 um2 of thick pfet. Without a trim the reading was still 13.3% low at ff_cold_high, 21.0% low at ss_rc_low and 13.1% high at ss 85 C with VDD high and VDDPA low, because the sense string itself spans 9.49 to 13.67 kohm over the crossings against 11.21 kohm at tt. That first step alone was not enough.

Quiescent current at tt with the resistors low
   The array current follows the n+ diffusion reference resistor, which is 10% low at tt_rc_low, and the array drew 13.5% more there than at tt. The whole circuit took 65.06 mA against 65 mA, and the replica above added 0.17 mA. The CS replica in cs_bias carried 704 uA from VDD, which was 71% of the VDD current. It is now two 2 um fingers fed 352 uA from a pfet half as wide. The VDD current fell from 0.99 to 0.63 mA at tt, and the quiescent current is 57.18 mA at tt and 64.87 mA at tt_rc_low (system bench, extracted core). The array current at tt stays within 0.1% (55.97 mA from the bond before, 56.00 mA after, each less the divider and that run's replica mirror). Since two fingers follow the 40-finger device less closely than four away from tt, the array current rose 0.9% at ss_cold and fell 0.7% at ff_hot (scratch deck of the whole circuit at rest). A wider n+ diffusion resistor was looked at first and dropped, because the kit's resistor corners move its sheet resistance by 10% at every width.

Sense string trimmed before BIAS_EN
   The law now takes the sense string from the tester. With TSEL at 10 from EN, SEL_REP rises before BIAS_EN while VGCS is still held at VSS, so 90 uA forced into TEST reads the string alone, and I_array = 640 REP I_trim / V_trim (datasheet, tester procedure). Through the 20 um pass device of test_mux, the forced current read the string 0.9 to 2.3% high, with 118 to 317 ohm across the device (scratch deck of the whole circuit with BIAS_EN low). The pass device is now 80 um. REP then reads -0.90%, -3.90% and +0.81% off at tt, ss_cold and ff_hot, and from -4.29% at ss_hot_low to +1.96% at ff_cold_high over the twelve crossings (system bench, extracted core, commit 65f9afc). At ss the bench reads about 2% below the replica's ratio at rest, because REP is taken 1.1 us after BIAS_EN while the slow corner is still settling, so ss_hot_low keeps only 0.7% of margin. The cost is one more tester step during the reference count, and the replica is selected from EN onwards.

Quiescent current after the retune
   With both baluns retuned and the CG tap at 0.65 of VDDPA, the quiescent current at tt_rc_low rose from 64.87 to 65.03 mA against 65 mA (``make crossings`` at commit 923a80b, extracted core). The array drew 63.69 mA there in place of about 63.5 mA, and the divider, now 15.2 kohm in place of 16.5 kohm to keep its settling time, draws about 20 uA more. The row is missed by 0.04 mA. The quiescent current at tt is 57.3 mA (signoff run at commit 0f72be6). The reference's degeneration resistor lengthened from 32.2 to 32.3 um gave 64.80 mA at tt_rc_low, with the array 0.36% lower (system bench at tt_rc_low, scratch copy of the crossings, extracted core). It was not taken in, because it moves the bias of every row at every corner, and the signoff run and the crossings that the tables come from would both have to be run again.

Detector read 3.2 dB off at ss_cold
   The detector bias stacked two gate-source voltages, so its gate bias sat at 1.51 V against 1.62 V of VDD at ss_cold, and DET rested near 0.7 V. There, at 1.62 V, neither device of a 1.8 V transmission gate conducts well, so TEST lagged DET by up to 60 mV after 200 ns and the reading compressed (detector bench, and a scratch deck of env_det and test_mux). Each mux path is now one thick-oxide nfet whose gate is level-shifted to VDDPA, and the detector's bias devices are wider, which lowers DET's rest to between 0.63 and 0.69 V. The error at ss_cold is 0.80 dB (detector bench).

Benches
-------

Detector law
   The first tester law assumed a linear detector (power as the square of the reading) and missed by 4.2 dB at tt (detector bench). The followers sit between square law and linear over 0 to 14 dBm. An exponent of 1.3, fitted with a scratch deck of the detector alone at the three corners, is now fixed in the law.

Divider current after the tap change
   The system bench takes the CG divider's current out of the VDDPA bond current as VDDPA over the divider's total, still written as 16.5 kohm after the divider became 15.2 kohm for the 0.65 tap. The array current, and with it the replica error, read about 0.02 mA high (0.03%) in the signoff run at commit 0f72be6. The bench now uses 15.2 kohm.

Trim reading outside the record
   The system bench first measured the trim reading from v(test) before BIAS_EN, but its transient keeps no record before t_ready - 300 ns, and the measure returned 0 V in place of failing. The post script refused the reading, so no figure came from it. The bench now samples TEST with a meter switch until 150 ns before BIAS_EN and holds it on 1 nF, which is read after the record starts.

CS-off operating point after the transient
   An operating point taken after the compression staircase read -0.45 V on a CS drain at ff_hot, against 1.63 V from a plain operating point (compression bench against cell_op). The bench now takes the CS-off state first, then restores BIAS_EN and runs the staircase.

False growth in the even-mode bench
   A jump of 1.7 uV at the last time point and the slow settling of the bias were read as growing ringing. The bench now runs to 102 ns and takes half the peak-to-peak of each window after removing the level before the kick.

Two-tone cw windows
   A 20-period cw window is not a whole number of 5 ps samples, so the first cw run was refused by the spectrum code. The cw windows are now 37 periods (20 ns, 4000 samples).

Array current read negative
   The system bench first read the array current through the output route resistors of the top, which run from the drains to the balun, so the reading was -58 mA and the replica comparison refused it. The bench then negated the sum. Since the core is extracted, the bench reads the VDDPA bond current less the divider and the replica mirror instead.

CS-off staircase from the wrong state
   The compression bench's second staircase, with BIAS_EN low, started from the last solution of the first, so the CS drains at rest read 1.416 V at tt and 1.716 V at ff_hot instead of 1.367 and 1.666 V. A reset before the second run fixed it. Shorter steps for that run were tried and dropped, because the CS conducts on positive peaks and its drain rises within a step.

Two-tone deck shadowing the core
   Once pa_array was in the two-tone bench's cell list, the deck's own include of its schematic was a second definition, which ngspice ignores with a warning. The include is gone, and the runner now fails on any redefined subcircuit. pa_cell left the bench's cell list too, because signoff supplies it inside pa_array and a second copy drew the same warning.

Crossings without pa_array
   The first crossings run failed sparam, detector, evenmode and zcg with "unknown subckt pa_array", because those decks no longer include its schematic and take it from the cell list. studies/crossings.toml now lists it.

Crossings with 0 ohm on VCG
   A damping resistor of 0 ohm becomes 1e-12 ohm in ngspice and held the even-mode bench for more than 17 minutes against 10 s. The crossing uses 1 mohm.

Post scripts
   Four slips were found in the post scripts by their tests: a nan from ngspice passed as a figure, a reading below 0 dBm could block the detector error, the CS drain peak took one sample of the step after the last judged one, and the DC power was averaged over one sample too many. Each is fixed and has a test.

Drawn core
----------

Stray devices in the extraction
   LVS found 632 stray nfet_01v8 devices of w = 0.025 um (``signoff extract``). The device generators draw wrongly once ``units microns`` is set, and a later run drew over the stale cells it loaded. The layout script now generates every device before it changes units, and deletes its old .mag and GDS files first.

Bleed resistor open
   The VSS ends of the eight bleed resistors were open, because their via sat 2 um above the contact (``signoff extract``). The coordinates were corrected.

Local interconnect at the guard-ring corners
   Moving the ring left li.5 errors at its corners in both DRC decks (``signoff run signoff/kowda_core.toml --only drc``). Local interconnect now covers the whole ring width.

Core row failed beside schematic blocks
   ``signoff run signoff/kowda_core.toml`` failed the core's zcg row, because a configuration of kind analog refuses a row whose bench uses listed cells that have no layout, and the baluns, trap_l and the bias blocks were listed. They are now loaded there as spice includes, and kowda.toml judges them.

Extraction before the merge
   ``signoff extract`` refuses to run while ``extracted`` names a file that does not exist yet. The core's configuration keeps that path in a variable, which ``make layout`` empties for the extraction.

Merged fingers against separate fingers
   The DC check of the merge failed by 18% with the kit's models. At the same bias the kit's model gives the 40-finger CS device (w = 80 um, nf = 40) about 19% more current than forty separate 2 um devices, which is how Magic extracts the fingers. The merge restores the schematic's form, one device with the drawn nf, which is also the form of the drawn shared-diffusion device. The check now compares both netlists on stand-in models whose current scales exactly with width, so it tests the merge and not the kit's multi-finger fit.

Input coupled to output
   In the first drawn core the met4 output rail ran 5 um beside the met4 input rail across each half, and the drain drops passed under the input rail, which put 103 fF from IN to OUT in each half, in parallel with the RC feedback. The gain fell to 12.09 dB and K to 1.079 (sparam at tt, against 15.93 dB and 1.229 on the schematic). Removing only those capacitors from a scratch copy of the merged netlist restored 15.73 dB. The output rail now runs on met5 between the CG and CS rows and the input rail on met5 above the CS row, so they never cross. The coupling is 0.3 fF a half, and the gain 15.96 dB with K of 1.216 (sparam at tt).

IMD3 asymmetry added by the drawn core
   On the first extraction the asymmetry was 1.365 dB and the two-tone OP1dB 15.21 dBm at tt, against 0.73 dB and 16.13 dBm on the schematic (twotone). Scratch runs that removed one group of extracted capacitors at a time, and that added them to the schematic, showed two sources. The CG devices' full-length metal 1 stripes and met2 straps put 364 fF a half from OUT to the CS drains, which adds about 0.44 dB, and the input rail's 203 fF to VSS adds about 0.36 dB. The output node's capacitance to AC ground costs about 0.9 dB of OP1dB and no asymmetry. The CG stripes now carry metal 1 only at their strap ends, and the drain strap moved to met3, which gives 165 fF and 1.27, 1.21 and 1.16 dB at tt, ss_cold and ff_hot (twotone, extracted). Removing every remaining routed OUT-to-mid capacitor in a scratch copy gained only 0.04 dB more, because the rest lies between the CG device's own local-interconnect stripes.

Partial metal on the wrong stripes
   With the metal 1 coverage anchored to the wrong stripes, LVS found 1,024 separate CG fingers (``signoff extract``). In this cell the generator's drain stripes are the ones strapped to the CS drain, and swapping the anchors fixed it.

MIM spacing
   With the output rail at 73 um, the feedback resistor's met3 drop came within 1.075 um of a trap capacitor's bottom plate (KLayout capm.2b_a and Magic capm.11). The rail moved up to 74.5 um, which leaves 2.6 um.

Source drop outside the extraction
   Each CS source reached the VSS rail through about 97 um of 10 um met2, and the 20 um met5 rail ran 880 um to the VSS port on the centre line. By hand from the sheet resistances, the sources sat 14 to 29 mV above VSS at tt at rest, which by the CS device's gm/ID of 4.7 /V (scratch operating point of one CS device at tt) is 5 to 10% less cell current than every extracted row assumes, and REP read high by as much. The capacitance-only extraction cannot show it. The CS device now has a via column on every stripe, its source rises across the device's full width on met2 and met3 to a VSS rail of met3, met4 and met5 70 um wide, and the drop at rest is 3.0 to 4.9 mV at tt (layout/core_routes.py on the compression bench's cell currents).

Strap current density
   The CS drain strap was 0.7 um of met2 and carried about 30% of the cell current sideways to the mid strap. By hand that is about 3.1 mA/um at tt at rest and 4.0 mA/um at ff_hot 3 dB past compression, against the kit's 2.8 mA/um average for met2 at a junction temperature of 90 C. The CS source strap and the 1.4 um CG source strap came close to 3 mA/um too. The CS stripes now carry met2 fingers straight into two blocks as wide as the device, so no strap of the CS device carries current sideways, and the CG source strap is 2.9 um wide, which keeps it under 3 um and so inside the narrow-metal spacing of the via pads beside it. At ff_hot 3 dB past compression, with the junction taken at 94 C and the limits derated to 86%, the worst averages are the output rail's 6.1 mA/um against 8.7, the CS fingers' 1.66 mA/um against 2.40 and the CG source strap's 1.46 mA/um against 2.40 (layout/core_routes.py).

Output rail doubled on met4
   Met4 under the 7 um met5 output rail, left out only over the mid blocks, cut the far cell's output rail drop by a third but added 55 fF a half from OUT to VSS and 5 fF from OUT to the CS drains (merged netlists compared). The OP1dB fell from 15.38 to 15.13 dBm (compression at tt, extracted). The output rail is met5 alone again. Its drop (up to 88 mV at the far cell at ff_hot 3 dB past compression) lowers only the CG drains, which have volts of headroom. Painting the met4 as via4 arrays first gave 432 via4.1_a and via4.2 errors where they overlapped the drain pickups' via stacks (``signoff run signoff/kowda_core.toml``), so the met4 was painted plain and tied by the existing stacks.

Asymmetry added by the wider paths
   The wider CS blocks, the CG source strap widened under the drain pickups and the wide source riser add 15 fF a half from OUT to the CS drains, 10 fF from IN to VSS and 11 fF a cell from the CS drain to VSS (merged netlists compared). With the old trap_l the asymmetry rose from 1.27 to 1.29 dB (twotone at tt, extracted, scratch copy), and the CS drain peak at ff_hot from 1.783 to 1.793 V against 1.8 V (compression, extracted, scratch copy with the old trap_l and rcgp). An earlier form, with the riser's met3 also under the input rail and the mid block at full width under the output rail, had 19 and 15 fF and gave 1.313 dB against 1.309 dB (twotone at tt, extracted, new trap_l). Taking them out gained 0.004 dB for 0.05 ohm more in each source path, and is kept.

Trap bonds coupled across the halves
   All eight TRAP ports sit in one row, the inner pair 260 um apart, but trap_l counted mutual inductance within each half only. With the cross terms from the same filament formula, each bond carries about 0.70 nH in the even mode in place of 0.60 nH, zcg_2f0 rose from 1.99 to 2.28 ohm, and the asymmetry from 1.29 to 1.31 dB (zcg and twotone at tt, extracted, the second against a scratch copy with the old trap_l). The series resistance of each bond, which set a Q of 10 at 3.7 GHz on 0.60 nH, is now 1.63 ohm, which keeps that Q on 0.70 nH.

Asymmetry on the input side
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The scratch two-tone runs in this subsection repeat the twotone bench's two-tone run on copies of its deck, with the input searched to the design's own 3 dB back-off output (12.39 dBm at tt, 11.37 dBm at ss_cold and 12.99 dBm at ff_hot), and the bench itself confirmed the design that was kept.

Input detuned by the drawn core
   The drawn core loads each CS gate node with 213 fF to VSS, which the input balun was not tuned for. At tt the differential impedance at the CS gates was 82.0+15.7j ohm at 1.85 GHz against 68.9+15.3j ohm on the schematic, and the even-mode impedance at 3.7 GHz was 42.7-51.1j ohm against 100.3+2.7j ohm (scratch .ac with currents injected at the gates in a copy of the sparam deck). Removing the 213 fF from a scratch copy of the merged netlist gave 1.12 dB at tt against 1.31 dB, but putting the same capacitance across the gates as 107 fF, which restores the even mode alone, gave 1.28 dB (scratch two-tone runs, extracted). Most of the cost is therefore the differential detuning.

Gate tuning capacitor
   Cutting balun_in's 0.28 pF across the gates to 0.16 and 0.12 pF gave 1.15 and 1.07 dB at tt, and removing it gave 0.81 dB at tt, 1.02 dB at ss_cold and 0.58 dB at ff_hot (scratch two-tone runs, extracted). Returning the gates to the schematic's impedance was not the best aim, because the asymmetry kept falling as the gate node turned more inductive. The input return loss at 1.85 GHz fell with it, from 15.4 dB to 12.6 dB at 0.12 pF and 10.7 dB without the capacitor (scratch sparam at tt).

Primary tuning capacitor
   With no capacitor across the gates, the primary's 2.31 pF was swept. 2.9, 2.6, 2.0, 1.84 and 1.7 pF gave 1.04, 0.97, 0.58, 0.44 and 0.32 dB at tt, and the last three gave 0.85, 0.73 and 0.60 dB at ss_cold, 0.33, 0.20 and 0.10 dB at ff_hot and input return loss of 8.8, 7.9 and 7.2 dB at tt (scratch two-tone and sparam runs, extracted). Keeping part of the gate capacitor bought less asymmetry for the same return loss, for example 0.69 dB at 8.6 dB with 0.12 pF across the gates and 1.7 pF on the primary. About 0.4 dB of what the retune gains is the slope of the linear transfer from the CS drains to RFOUT across the IMD3 band, which now falls with frequency where it rose (scratch .ac of odd-mode currents injected at the CS drains, tt). This retune, 1.84 pF on the primary and no capacitor across the gates, was made on the earlier output balun and CG tap. With the retuned output network the primary is 1.71 pF (see "Sideband tilt from the feedback loop"), and the figures that follow in this entry are those of the earlier output network. The gate node is 66.5+40.4j ohm at 1.85 GHz. The asymmetry is 0.443, 0.730 and 0.212 dB at tt, ss_cold and ff_hot, and at most 0.464 dB over the ten mismatch samples at tt (twotone, extracted), against 1.312, 1.233, 1.253 and 1.327 dB before. IMD3 at 6 dB back-off improved from -38.06 to -40.05 dBc at tt. OP1dB is 15.27, 14.51 and 15.92 dBm at tt, ss_cold and ff_hot against 15.24, 14.23 and 16.01 dBm, PAE is 16.1, 17.5 and 15.0% against 16.1, 16.6 and 15.4%, and the CS drain peak at ff_hot stays at 1.796 V (compression, extracted). The small-signal gain fell by about 1.1 dB at every corner. The worst input return loss across 1.4 to 2.0 GHz is 7.3, 7.7 and 6.9 dB at tt, ss_cold and ff_hot (sparam, extracted), against 10.4, 7.2 and 10.0 dB before (scratch sparam).

Envelope and centre tap at the CS gates
   The gates' even-mode impedance at 50 MHz is 46.6-238.1j ohm, set by the 9 pF on VGCS. A further 100 pF there brought it to 61.7-31.7j ohm and left the asymmetry at 1.31 dB at tt. Halving the centre tap's 65 ohm gave 1.26 dB and doubling it 1.34 dB (scratch two-tone runs, extracted, before the retune). None was kept, because the 65 ohm holds K above 1 near 7.6 GHz and the improvement was small.

Narrower input rail
   With the rail cut short in a scratch extraction, each CS device's gate and its wiring held 18 fF to VSS and each feedback capacitor's bottom plate 6 fF, so the 6 um met5 input rail holds about 115 fF of the 213 fF a half. A 3 um rail took 23 fF a half off and moved the retuned design from 0.44 to 0.40 dB at tt (scratch extraction and two-tone run), the same as a slightly smaller primary capacitor. It was not kept, because it doubles the rail's 4.6 ohm from end to end and the retune already absorbs the capacitance.

Modelled asymmetry across the band
   The stretch row model_asym_sweep was 1.39 dB at tt before the retune (model bench, extracted). Removing the gate capacitor alone gave 0.87 dB, the kept retune with 1.84 pF on the primary 0.69 dB, and 1.7 pF on the primary 0.60 dB (model bench at tt, the first and last on scratch copies of balun_in). The model's asymmetry at the nominal point moved from 1.37 dB to 0.77, 0.39 and 0.28 dB. At ss_cold and ff_hot the kept retune gives 0.81 dB each (model bench), where a scratch copy with the earlier balun_in gave 1.49 dB at ss_cold, so the row is met at the three corners on this core and output network.

Extracted capacitance against the asymmetry
   Removing one group of extracted capacitors at a time from a scratch copy of the merged netlist, before the retune, gave 1.22 dB without OUT to the CS drains, 1.39 dB without OUT to the CG rails and 1.52 dB without OUT to VSS, and every other group moved the asymmetry by 0.01 dB or less from 1.31 dB (scratch two-tone runs at tt). The output's capacitance to AC ground lowers the asymmetry, and the OUT-to-mid coupling is the only layout term worth about 0.1 dB. Most of it lies between the CG device's own local-interconnect stripes (see "IMD3 asymmetry added by the drawn core"), so the CG device's drawing was left as it is.

Model
-----

Series diverged
   The first fit box reached 1.5 times the first-order swing on the drain voltages too, which took the CG drain-source voltage to about -1 V, and the polynomial series diverged at tt and ff_hot (model bench). The drain voltages now span exactly their swing and stop at zero drain-source voltage, and a second fit spans the swing that the model itself solves.

Fits along the operating path
   Fits restricted to the points that the devices visit at the compared drive were ill-conditioned. CG coefficients reached about 900 A/V^5, and the asymmetry ranged from -0.2 to 4 dB with the width of the band around the path (scratch refits of a tt run of the model bench). The fits now cover a box over the swing.

One operating point for every frequency
   An ``ac`` analysis inside a ``foreach`` loop solved the operating point again for each frequency and took 0.2 s a point. One linear sweep on a 2.5 MHz grid holds every mixing product exactly and takes 2.7 s for 4,100 points.

Sign of the load impedance
   The first test of equations (2) and (3) took Z_L as a passive impedance and missed the expected asymmetry by about a factor of two. In the reference it is the drain voltage per unit of current drawn from the drain.

Model blind to the trap
   On the schematic core at tt the first model, solved order by order with polynomials, gave 1.26 dB with the trap and 1.29 dB without it, where the transistors give 0.73 and 1.41 dB (``make sweep``). A nonlinear charge for the CG devices added to that solution gave 1.35 and 1.32 dB (model bench with ``--schematic`` on a scratch copy), and offline re-solves showed that its asymmetry was mostly the output network's slope. The model is now solved at large signal by harmonic balance, with the DC sweeps as spline tables and the CG charges as tables, and gives 0.90 and 1.21 dB. It follows the trap in the right direction with about half of the transistors' change, and its IMD3 level is within 0.6 dB of the transistors' on the extracted core. Its dependence on drive is still wrong below about -10 dBm a tone.

Charges diverged the relaxation
   Damped relaxation of the large-signal solution, with or without Anderson mixing, diverged once the CG charges were added, because their currents grow with frequency (about 3.5 pF of step at 9 GHz). Newton's method with a Jacobian built from each law's slopes along the waveform settles in a few steps (offline re-solves of the model bench at tt).

Charge fits through the zero-drain step
   Charges cubic in the drain voltage, fitted through the capacitance step at zero drain-source voltage, gave 0.60 V of 2f0 on the CG drain against 0.058 V in the transistors, and the model bench failed to reach its target output. A drain charge fitted apart from the gate charge broke charge conservation and gave 2.20 dB. The charges are now tables, found by least squares from all the measured capacitances at once.

Threaded Newton steps
   Each Newton step took 0.84 s with threaded OpenBLAS on the shared cores against 0.02 s on one thread, which would have made the bench's grid take about 20 minutes. The bench sets OPENBLAS_NUM_THREADS to 1 before NumPy loads.

Solve lost at the retuned drive
   With the retuned output balun the two-tone drive at 3 dB back-off rose by about 2.5 dB, and Newton's method from the linear response no longer settled in 40 steps at some points of the band grid, where the gain is lower and the drive higher (model bench at tt and ss_cold, extracted). The bench exited without a figure. A failed solve now raises the drive in eight steps from zero, each starting from the solution below and halved up to six times if it fails, and the drive search of each grid point starts every solve from the drive before it. The ss_cold grid took 77 Newton steps at its hardest point (1.4 GHz, 10 MHz spacing) and about 100 s in all on one thread (scratch run of the grid from the bench's own fitted devices).

Adaptive CG bias
----------------

Entries in this section were run at tt on the extracted core with ``signoff sim``, in scratch copies of the project where a variant is named, or in a scratch deck of cg_track alone that loads its rail with 2 x 17 pF behind 1.26 ohm, as the entry says.

Driver's gate capacitance not bootstrapped
   The first driver was a two-stage amplifier with a Miller capacitor and a 1.2 mm pfet output, and its output impedance peaked at 78 ohm near 100 MHz (scratch deck). In an impedance test the loop holds the rail still, so the output device's gate capacitance is not bootstrapped and adds to the compensation capacitor, about 5 pF in all. A native follower, 2 mm wide with its body on its source, under a wide-band first stage of 2 mA, brought the rail's own impedance to 3.6 ohm at 100 MHz in the same deck. The limit behind it is the follower's transconductance against the rails' 34 pF, about 0.1 S for 3.4 ohm at 100 MHz, and the quiescent current row allows about 12 mA for the block.

Leak through the error amplifier with the mode off
   With the mode off the amplifier's output node is pulled to VSS to hold the follower off, and 0.22 mA ran from VDDPA through the load mirror, the input pair and that pull-down, which raised the fixed mode's quiescent current by 0.5 mA (zcg deck's operating point, VDDPA current 57.47 against 56.96 mA). A pfet on the load mirror's supply, off with the mode, removed it.

Rollett K below 1 from the handback switch
   The first handback switch, 16 mm of native nfet straight between VCG and the rails, took K from 1.18 to 0.89 at 4.2 GHz in the fixed mode (sparam). A 0.56 ohm resistor in its place left K at 1.18, and 1, 2 and 5 pF added at the rails' common node gave 1.10, 1.02 and 0.90, so the switch's junction capacitance was the cause. A gate resistor of 300 ohm or 1 kohm and 200 pF on the switch's gate did not help. The switch now sits at the VCG pad, 1 mm of 150 um met5 strap (0.62 nH, 0.19 ohm) away from the rails' entry, and K is 1.19 in the fixed mode and 1.17 in the adaptive mode. A 0.7 nH strap of 0.29 ohm gave 1.19 and 1.17 as well, and 1 nH alone 1.17.

Rails' rest level and K
   With the switch on the rails' entry, the adaptive mode's K was 0.94. Moving the rails to 0.55, 0.575, 0.60 or 0.65 VDDPA in the fixed mode gave K of 0.897, 0.895, 0.895 and 0.895 through the same switch, so the rest level was not the cause, and the strap above closed it. A snubber of 10 ohm and 20 pF on the rails had raised it only to 1.04.

Envelope drive lagging
   The first feedback network was 3.9 kohm with 0.5 pF across it. The capacitor gave the driver's loop its phase margin but also filtered the rectified current, so the rails lagged the envelope by 40 degrees at 50 MHz (scratch deck, current into the feedback node against the rail). The asymmetry in the adaptive mode was 1.92 dB, and 0.57 dB with the taps grounded, so the lag was the cause (twotone_adapt). A 1 kohm feedback resistor with both mirrors scaled by four and no capacitor leaves a lag of 5 degrees at 50 MHz, and the asymmetry is 1.09 dB.

Driver's output resonance
   Without the feedback capacitor the driver's output impedance peaked at 55 ohm near 316 MHz, where its inductive output resonates with the rails' capacitance (scratch deck). A snubber of 15 ohm and 100 pF on the rail damps the peak to about 14 ohm, and lowers the adaptive mode's envelope impedance from 8.26 to 7.48 ohm at the rails (zcg_adapt), because the snubber's capacitor also carries part of the envelope current near 100 MHz.

A clamp that did not hold
   The rectifier pair's 30 um tail was meant to limit the rails' rise near the divider's tap, but its 0.3 mA, mirrored by four into the 1 kohm feedback resistor, allowed about 1.1 V. The rails were still rising at 9 dBm of input (0.30 V above rest at tt, compression_adapt), and a sweep of the current drawn from the feedback node took them to 2.70 V (review, scratch deck). A tail of 16 um saturates near 170 uA and degenerates the pair as its current grows, so the rise is at most 0.31 V with the drains swung to 12 V (scratch deck of cg_track). The envelope taps went from 3 by 3 um over 8 by 8 um to 3 by 3 um over 6 by 6 um, a sixth of the swing in place of an eighth, to keep the law's slope near compression: 0.19 V of rise with 3 V of drain swing against 0.24 V before.

Mode held on with VDD lost
   The level shifter's latch keeps its state when both of its pull-downs are off, so with VDD ramped to 0 under the mode the switch stayed open, the driver stayed on and VDDPA drew 12.0 mA at 2.9 us (review, scratch transient). Two keepers of a few uA, one on each side of the latch, tip it to handback: the rails return to VCG and VDDPA draws 0.72 mA (the same scratch transient).

Model bench stopped by the mode's off state
   In the fixed mode cg_track's off state left thick-oxide nfets fully on with no drop across them, and the kit gives such a device nan thermal noise. The model bench's noise run read onoise as -nan and exited, so model_asym, model_agreement and model_asym_sweep gave no figure: first from the amplifier's pull-down, whose gate sat at VDDPA (the ``.ci/run`` of commit 00f6cc2 at every corner), then, with that gate moved to VDD, from the input device on the feedback side at ss_cold, whose drain the pull-down held at VSS under a gate near 2 V (the ``.ci/run`` of commit 4944352). A scratch .noise deck of one device gave nan at 3.3 V on the gate with L = 0.5 um and a number at 1.8 V or with L = 20 um. The amplifier's output is now parked at VREST through a pfet in the off state, which keeps the follower off and leaves the pair's devices at a few hundred mV of gate drive, and the bias pull-down takes its gate from VDD with a long keeper on the VDDPA side for when VDD is lost.

Raising OP1dB by 1 dB
   The tap study (README, Tap study) bounds what a CG law alone can give: the best law that starts low and only rises lifts OP1dB over the fixed tap by 0.30, 0.34 and 0.35 dB at tt, ss_cold and ff_hot, and a law that falls gains nothing at tt. Three circuits were tried against the 1 dB aim, each at tt (compression_adapt, the fixed mode's OP1dB from the same deck):

   - A square-law rectifier with no limit, resting at 0.55 VDDPA, gave 17.79 against 17.62 dBm (0.17 dB) at a PAE of 23.9%, the rails rising 0.43 V above rest by compression and 0.63 V at 9 dBm of input.
   - A limit on the rectifier pair's tail at 14 um gave 0.23 dB, and at 30 um 0.27 dB with the rails 0.22 V above rest at compression.
   - The loop and feedback of the entries above gave 17.96 against 17.59 dBm, 0.37 dB, at a PAE of 25.5%.

   At 3 dBm of input, near compression, the gain at the five rail levels from 0.55 to 0.75 VDDPA lies within 0.15 dB at tt (the study's staircases), because a lower rail gives the CG drain room at the peaks but takes it from the CS drain and lowers the array current, so no law of the CG gate alone reaches 1 dB. The row adapt_op1db_aim stays unmet and pending, and adapt_op1db_gain holds the mode to half the study's bound.

Control logic
-------------

System gain read low at coarse time steps
   Once kowda_ctrl ran in the system bench through d_cosim, the gain at tt rose from 15.00 to 16.23 dB without any change to the circuit (system bench). The old deck's 50 ps step limit left steps of about 40 ps in the gain window, where the gear method reads a 1.85 GHz tone about 1.1 dB low. The same old deck with a 20 ps limit gave 16.14 dB, the compression bench's small-signal gain. The clock edges now hold the step near 16 ps in that window, and a comment in the deck says so.

Ringing logic pads
   With 0.3 pF on each logic pad behind its 1 nH bond, every clock edge rang and disturbed VSS, which doubled the time points of the system bench and took it to 7.4 minutes at tt. The pads carry their bonds only, as the enable pins did before.

Missing logic image
   d_cosim only warns when the compiled kowda_ctrl is missing, and then holds every output low. The system bench measures READY at the pin and voids the run when READY does not rise within 10 ns of its expected edge (checked with a count one short in a scratch copy).

Router stalled beside the power strap
   With a 2 um core margin the met4 power strap landed on the core edge, and its via stack beside the BIAS_EN pin left a met3 spacing error that detailed routing took 21 iterations to clear (flow bench, 4 min 54 s for the whole flow). A 5 um margin clears routing in 3 iterations.
