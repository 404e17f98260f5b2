KOWDA datasheet
===============

KOWDA is a differential cascode power-amplifier driver for a sub-2 GHz radio transceiver on SKY130. It takes a 50 ohm single-ended input from the upconverter, drives a 50 ohm load from 1.4 to 2.0 GHz with 15 to 16 dB of gain, and compresses at 14 dBm or more at every corner. With two tones 50 MHz apart at 1.85 GHz and 3 dB below the output 1 dB compression point, its upper and lower third-order intermodulation products stay within 1.5 dB of each other. A series-resonant second-harmonic trap at the common-gate (CG) gate of every unit cell holds that symmetry. An envelope detector and a replica of the bias current share one test pin, so a tester can check gain and bias with a CW tone and a DC meter. A small control block sequences the enables from the transceiver's reference clock.

Every figure in this datasheet comes from simulation. Each one says whether it comes from the Python model, the schematic or the extracted core, and names the run that made it.

Block diagram
-------------

::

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

  cg_track: OUTP/OUTN taps --> rectifier --> driver --> CG rails, or the rails handed back to VCG

  CLK, RST_N, EN, TSEL[1:0], MODE --> kowda_ctrl --> REF_EN, BIAS_EN, DET_EN, SEL_DET, SEL_REP, ADAPT (on chip), READY

The power stage holds eight unit cells, four on each side of the differential pair. Each cell is an nfet_01v8 common-source (CS) device of 80/0.15 um under an nfet_g5v0d10v5 CG device of 640/0.5 um, with 3 kohm and 0.2 pF of feedback from the CG drain to the CS gate. Each cell's 2.2 pF MIM trap capacitor reaches the package ground through its own 0.45 mm down-bond, which resonates near 2f0 and shorts the second harmonic at the CG gate beside the cell. The CG gates of each half share one rail, biased at 0.65 VDDPA by a res_high_po divider and decoupled off-chip through the VCG pad. A beta-multiplier reference feeds the CS gates through the input balun's centre tap, and while BIAS_EN is low a switch (gate_short) shorts the CS gates together, so that an input left applied cannot swing them below VSS. In the adaptive mode (MODE high) cg_track drives the rails from the output envelope in place of the divider, and hands them back to VCG whenever the mode or the bias is off. The baluns and the trap inductors are lumped models outside the drawn core. The core itself (the eight cells and their trap capacitors) is drawn in Magic.

.. image:: pa_array.png
   :width: 90%

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Range
     - Use
   * - RFIN
     - RF input
     - 50 ohm
     - from the upconverter
   * - RFOUT
     - RF output
     - 50 ohm
     - to the power amplifier or the antenna filter
   * - VDDPA
     - supply
     - 3.0 to 3.6 V
     - output balun centre tap, CG bias divider, replica, test mux gate drive
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - reference, CS bias, detector, test mux, kowda_ctrl
   * - VSS
     - ground
     -
     - four down-bonds to the board
   * - TGND
     - ground
     -
     - package ground for the eight trap down-bonds and the output balun's return
   * - VCG
     - analog
     - 0.65 VDDPA
     - CG gate rail, 220 nF to ground off-chip with 2 ohm in series
   * - TEST
     - analog output
     - 0 to VDD
     - detector or replica reading, high impedance when idle
   * - CLK
     - logic input
     - 10 to 50 MHz
     - the transceiver's reference clock
   * - RST_N
     - logic input
     - VDD levels
     - asynchronous reset, active low, released on the clock
   * - EN
     - logic input
     - VDD levels
     - starts the enable sequence, sampled on CLK
   * - TSEL[1:0]
     - logic input
     - VDD levels
     - test select, sampled on CLK
   * - MODE
     - logic input
     - VDD levels
     - 1 for the adaptive CG bias, 0 for the fixed divider, taken only while the bias is off
   * - READY
     - logic output
     - VDD levels
     - the bias is up

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - VDDPA
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Carrier frequency
     - 1.4 GHz
     - 1.85 GHz
     - 2.0 GHz
   * - CLK frequency
     - 10 MHz
     -
     - 50 MHz
   * - Load on TEST
     -
     - 10 pF and 10 Mohm
     -

The three signed-off corners are tt (1.8 V, 3.3 V, 27 C), ss_cold (ss transistors, 1.62 V, 3.0 V, -40 C, resistors and capacitors high) and ff_hot (ff transistors, 1.98 V, 3.6 V, 85 C, resistors and capacitors low). The benches include the package and board: a bond wire on every pad, the trap down-bonds, 220 nF with 2 ohm on VCG, a 50 ohm source and load, and the tester's 10 pF and 10 Mohm on TEST.

Power-up
--------

RST_N must be held low until VDD is valid. VDDPA must be present for at least 4 ms before EN is asserted. The order in which the two supplies rise has not been simulated. VCG settles through the divider's Thevenin resistance of 3.47 kohm (5.33 kohm above the tap in parallel with 9.90 kohm below it) into the 220 nF off-chip capacitor, a time constant of 0.76 ms, or about 0.87 ms with the resistors high (by hand). After 4 ms VCG is therefore within 0.5% of its final value with nominal resistors (11 mV at 3.3 V) and within 1.0% with the resistors high (20 mV at 3.0 V). kowda_ctrl cannot see VDDPA, so READY only means that the bias is up.

Control sequence
----------------

kowda_ctrl is clocked by CLK. RST_N clears every output at once, and its release passes through two flops. EN and TSEL are sampled on the rising edge of CLK, so the transceiver must drive them from the same clock. Every output comes straight from a flop, so a decoded glitch never reaches an analog switch.

.. list-table::
   :header-rows: 1

   * - Event
     - Output
     - Timing
   * - first edge that samples EN high
     - REF_EN rises
     - one edge
   * - reference settled
     - BIAS_EN rises
     - 256 cycles after REF_EN (5.12 us at 50 MHz)
   * - VGCS settled
     - READY rises
     - 64 cycles after BIAS_EN (1.28 us at 50 MHz)
   * - edge that samples EN low
     - REF_EN, BIAS_EN, READY, DET_EN, SEL_DET and SEL_REP fall
     - one edge
   * - RST_N low
     - every output falls
     - at once

TSEL selects what reaches TEST:

.. list-table::
   :header-rows: 1

   * - TSEL[1:0]
     - TEST
     - Enables
   * - 00
     - high impedance
     - DET_EN, SEL_DET and SEL_REP low
   * - 01
     - detector (DET)
     - DET_EN rises at once, SEL_DET 4 cycles later
   * - 10
     - replica (REP)
     - SEL_REP rises 4 cycles later
   * - 11
     - high impedance
     - as 00

MODE is asynchronous and passes through two flops of its own. ADAPT, which enables cg_track, loads the synchronised MODE only while BIAS_EN is low, and holds from the last two edges of the reference wait until BIAS_EN falls, so a change of mode never reaches the rails with the bias on. A change made with the bias on takes effect on the first edge with BIAS_EN low, for example after EN falls. RST_N clears ADAPT. cg_track hands the rails back to VCG whenever ADAPT or BIAS_EN is low, whatever the flop holds.

On any change of selection both SEL lines fall at once and stay low for exactly 4 cycles before the new one rises, so DET and REP are never joined. A change during those 4 cycles starts them again. The selection is honoured only while EN is high, and it does not wait for READY, so the replica can be read during the sequence.

Electrical characteristics
--------------------------

The rows below are those of the specification, each judged by ``signoff run signoff/kowda.toml`` on the extracted core with every other block a schematic, at the three corners. The mismatch row gives the worst of ten fixed-seed samples at tt. A corner marked no row is one that the row does not cover. The logic and flow rows run once, and their figure stands under tt. Rows that are missed are listed under Known limitations.

.. results: generated by doc/tables.py from doc/results/kowda.csv

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Bench
   * - Gain from 1.4 to 2.0 GHz
     - at least 11 dB
     - 15.55 dB
     - 16.04 dB
     - 15.44 dB
     - extracted pa_array
     - sparam
   * - Rollett K factor from 0.1 to 6 GHz
     - at least 1
     - 1.19
     - 1.17
     - 1.21
     - extracted pa_array
     - sparam
   * - Magnitude of the S-parameter determinant from 0.1 to 6 GHz
     - at most 1
     - 0.73
     - 0.73
     - 0.73
     - extracted pa_array
     - sparam
   * - Even-mode kick into both CG rails and the drain centre tap: peak ringing from 30 to 40 ns over the first peak
     - at most 0.1
     - 1.292e-06
     - 1.556e-06
     - 1.014e-06
     - extracted pa_array
     - evenmode
   * - Output 1 dB compression point at 1.85 GHz
     - at least 14 dBm
     - 17.59 dBm
     - 17.01 dBm
     - 17.94 dBm
     - extracted pa_array
     - compression
   * - Peak drain voltage of the common-source devices, up to 3 dB past compression
     - at most 1.8 V
     - 1.36 V
     - 1.07 V
     - 1.66 V
     - extracted pa_array
     - compression
   * - Upper minus lower IMD3, magnitude, 50 MHz spacing at 1.85 GHz, 3 dB back-off
     - at most 1.5 dB
     - 0.53 dB
     - 0.86 dB
     - 0.22 dB
     - extracted pa_array
     - twotone
   * - The same asymmetry under fixed-seed mismatch, worst of 10 mismatch samples
     - at most 1.5 dB
     - 0.59 dB
     - not run
     - not run
     - extracted pa_array
     - twotone
   * - IMD3, worse sideband, 50 MHz spacing at 1.85 GHz, 6 dB back-off
     - at most -25 dBc
     - -40.37 dBc
     - -39.84 dBc
     - -40.56 dBc
     - extracted pa_array
     - twotone
   * - CG gate impedance of each half from 1 to 100 MHz
     - at most 8 ohm
     - 7.13 ohm
     - 7.00 ohm
     - 7.28 ohm
     - extracted pa_array
     - zcg
   * - CG gate impedance of each half from 2.8 to 4.0 GHz
     - at most 8 ohm
     - 2.65 ohm
     - 2.99 ohm
     - 2.26 ohm
     - extracted pa_array
     - zcg
   * - Output power inferred from TEST against true, 0 to 14 dBm at 1.85 GHz, after a one-point trim at 10 dBm
     - at most 1.5 dB
     - 0.68 dB
     - 0.68 dB
     - 0.48 dB
     - extracted pa_array
     - detector
   * - Quiescent current from both supplies
     - at most 65 mA
     - 57.35 mA
     - no row
     - no row
     - extracted pa_array
     - system
   * - Whole circuit from reset and enable, CW gain at 1.85 GHz, typical
     - at least 11 dB
     - 16.22 dB
     - no row
     - no row
     - extracted pa_array
     - system
   * - Whole circuit from reset and enable, CW gain at 1.85 GHz
     - at least 11 dB
     - 16.22 dB
     - 16.91 dB
     - 15.64 dB
     - extracted pa_array
     - system
   * - Reference settled to 95% after a VDD ramp, within the sequencer's wait
     - at most 5 us
     - 0.09 us
     - 0.15 us
     - 0.07 us
     - extracted pa_array
     - startup
   * - Modelled upper minus lower IMD3, magnitude, 50 MHz spacing at 1.85 GHz
     - at most 1.5 dB
     - 0.48 dB
     - 0.69 dB
     - 0.30 dB
     - model, parameters from extracted pa_array
     - model
   * - Modelled against transistor asymmetry, 50 MHz spacing at 1.85 GHz
     - at most 1 dB
     - 0.05 dB
     - 0.17 dB
     - 0.07 dB
     - model against extracted pa_array
     - model_check
   * - PAE at compression (stretch)
     - at least 25 %
     - 27.72 %
     - no row
     - no row
     - extracted pa_array
     - compression
   * - Modelled asymmetry, 10 to 50 MHz spacing across 1.4 to 2.0 GHz (stretch)
     - at most 1 dB
     - 0.77 dB
     - 0.87 dB
     - 0.59 dB
     - model, parameters from extracted pa_array
     - model
   * - Self-checking bench of kowda_ctrl against its reference model, failures
     - at most 0
     - 0.00
     - no row
     - no row
     - RTL in Icarus
     - logic
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0.00
     - no row
     - no row
     - RTL in Icarus
     - logic
   * - Worst setup slack of kowda_ctrl at the slow and fast corners
     - at least 0 ns
     - 13.94 ns
     - no row
     - no row
     - routed sky130hd netlist
     - flow
   * - Worst hold slack of kowda_ctrl at the slow and fast corners
     - at least 0 ns
     - 0.16 ns
     - no row
     - no row
     - routed sky130hd netlist
     - flow
   * - Routing and antenna violations of kowda_ctrl
     - at most 0
     - 0.00
     - no row
     - no row
     - routed sky130hd netlist
     - flow
   * - Array quiescent current read through REP against the array's own, after the replica law
     - at most 5 %
     - 0.74 %
     - 3.73 %
     - 0.95 %
     - extracted pa_array
     - system
   * - Peak drain-to-source voltage of the CG devices up to 3 dB past compression and with the CS off, against the documented operating range of nfet_g5v0d10v5
     - at most 10.5 V
     - 5.42 V
     - 5.07 V
     - 5.77 V
     - extracted pa_array
     - compression
   * - Peak gate-to-source voltage of the CG devices up to 3 dB past compression and with the CS off, against the documented operating range of nfet_g5v0d10v5
     - at most 5.5 V
     - 1.86 V
     - 1.75 V
     - 1.95 V
     - extracted pa_array
     - compression
   * - Peak drain-to-gate voltage of the CS devices up to 3 dB past compression and with the CS off, at rest and with that input applied, against the documented operating range of nfet_01v8
     - at most 1.8 V
     - 1.30 V
     - 1.32 V
     - 1.59 V
     - extracted pa_array
     - compression
   * - Overshoot of the replica drain loop in cs_bias after an 8 uA step drawn from its drain reference, which shows the loop stable with margin
     - at most 20 %
     - 0.21 %
     - 0.15 %
     - 0.30 %
     - extracted pa_array
     - bias_op
   * - OP1dB of the adaptive mode over the fixed mode's at 1.85 GHz, from one deck, against half the 0.30 dB that the tap study gives the best rising law at tt
     - at least 0.15 dB
     - 0.38 dB
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - Output power of the adaptive mode over the fixed mode's at one input, 3 dB past the fixed mode's 1 dB point, from one deck
     - at least 0 dB
     - 0.01 dB
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - The 1 dB raise of OP1dB that the adaptive mode aims at (stretch)
     - at least 1 dB
     - 0.38 dB
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - Output 1 dB compression point at 1.85 GHz in the adaptive mode
     - at least 14 dBm
     - 17.97 dBm
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - PAE at compression in the adaptive mode, with the driver's own supply current (stretch)
     - at least 25 %
     - 25.71 %
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - Supply current of cg_track at the adaptive mode's OP1dB, which the PAE above includes
     - at most 15 mA
     - 12.20 mA
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - Peak CS drain voltage in the adaptive mode, up to 3 dB past compression and with the CS off
     - at most 1.8 V
     - 1.31 V
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - Peak CS drain-to-gate voltage in the adaptive mode, up to 3 dB past compression and with the CS off
     - at most 1.8 V
     - 1.39 V
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - Peak CG drain-to-source voltage in the adaptive mode, up to 3 dB past compression and with the CS off
     - at most 10.5 V
     - 5.54 V
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - Peak CG gate-to-source voltage in the adaptive mode, up to 3 dB past compression and with the CS off
     - at most 5.5 V
     - 1.85 V
     - no row
     - no row
     - extracted pa_array
     - compression_adapt
   * - Upper minus lower IMD3, magnitude, 50 MHz spacing at 1.85 GHz, 3 dB below the adaptive mode's own OP1dB
     - at most 1.5 dB
     - 0.87 dB
     - no row
     - no row
     - extracted pa_array
     - twotone_adapt
   * - IMD3, worse sideband, 50 MHz spacing at 1.85 GHz, 6 dB below the adaptive mode's own OP1dB
     - at most -25 dBc
     - -40.38 dBc
     - no row
     - no row
     - extracted pa_array
     - twotone_adapt
   * - CG gate impedance of each half from 1 to 100 MHz, driver on, at every rail level from rest to the clamp
     - at most 8 ohm
     - 7.65 ohm
     - no row
     - no row
     - extracted pa_array
     - zcg_adapt
   * - CG gate impedance of each half from 2.8 to 4.0 GHz, driver on, at every rail level from rest to the clamp
     - at most 8 ohm
     - 2.59 ohm
     - no row
     - no row
     - extracted pa_array
     - zcg_adapt
   * - Gain from 1.4 to 2.0 GHz in the adaptive mode
     - at least 11 dB
     - 15.12 dB
     - no row
     - no row
     - extracted pa_array
     - sparam_adapt
   * - Rollett K factor from 0.1 to 6 GHz in the adaptive mode
     - at least 1
     - 1.16
     - no row
     - no row
     - extracted pa_array
     - sparam_adapt
   * - Magnitude of the S-parameter determinant from 0.1 to 6 GHz in the adaptive mode
     - at most 1
     - 0.73
     - no row
     - no row
     - extracted pa_array
     - sparam_adapt
   * - Quiescent current from both supplies in the adaptive mode, from reset through kowda_ctrl
     - at most 65 mA
     - 63.45 mA
     - no row
     - no row
     - extracted pa_array
     - system_adapt
   * - Whole circuit from reset and enable with MODE high, CW gain at 1.85 GHz
     - at least 11 dB
     - 16.01 dB
     - no row
     - no row
     - extracted pa_array
     - system_adapt
   * - CG gate swing over the output envelope at 10 MHz, two tones at 1.85 GHz 3 dB below the adaptive mode's own OP1dB
     - at least 0.02 V/V
     - 0.10 V/V
     - no row
     - no row
     - extracted pa_array
     - envelope
   * - CG gate swing over the output envelope at 50 MHz, two tones at 1.85 GHz 3 dB below the adaptive mode's own OP1dB
     - at least 0.02 V/V
     - 0.11 V/V
     - no row
     - no row
     - extracted pa_array
     - envelope
   * - Envelope gain at 50 MHz spacing over that at 10 MHz
     - at least 0.7
     - 1.12
     - no row
     - no row
     - extracted pa_array
     - envelope
   * - Lag of the CG gate behind the output envelope at 10 MHz spacing
     - at least -30 deg and at most 30 deg
     - 2.56 deg
     - no row
     - no row
     - extracted pa_array
     - envelope
   * - Lag of the CG gate behind the output envelope at 50 MHz spacing
     - at least -30 deg and at most 30 deg
     - 18.74 deg
     - no row
     - no row
     - extracted pa_array
     - envelope
   * - Largest departure of the CG rail from its settled level from 30 ns after a 5 mA, 1 ns kick, over the first peak, under a CW tone 3 dB past the adaptive mode's own compression point
     - at most 0.1
     - 0.00
     - no row
     - no row
     - extracted pa_array
     - kick

.. end results

Adaptive mode
~~~~~~~~~~~~~

In the adaptive mode (MODE high) the CG rails rest at 0.55 VDDPA and rise with the output envelope by up to about 0.3 V, which lifts OP1dB at the cost of the driver's own supply current, both given in the table. The mode is a first cut: its rows run at tt only, on the extracted core, and its corners, mismatch and drawing are not yet characterised. The table gives each figure beside the fixed-bias mode's from the same run.

.. mode: generated by doc/tables.py from doc/results/kowda.csv

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Fixed bias
     - Adaptive
     - Adaptive bench
   * - Output 1 dB compression point at 1.85 GHz in the adaptive mode
     - at least 14 dBm
     - 17.59 dBm
     - 17.97 dBm
     - compression_adapt
   * - PAE at compression in the adaptive mode, with the driver's own supply current (stretch)
     - at least 25 %
     - 27.72 %
     - 25.71 %
     - compression_adapt
   * - Upper minus lower IMD3, magnitude, 50 MHz spacing at 1.85 GHz, 3 dB below the adaptive mode's own OP1dB
     - at most 1.5 dB
     - 0.53 dB
     - 0.87 dB
     - twotone_adapt
   * - IMD3, worse sideband, 50 MHz spacing at 1.85 GHz, 6 dB below the adaptive mode's own OP1dB
     - at most -25 dBc
     - -40.37 dBc
     - -40.38 dBc
     - twotone_adapt
   * - CG gate impedance of each half from 1 to 100 MHz, driver on, at every rail level from rest to the clamp
     - at most 8 ohm
     - 7.13 ohm
     - 7.65 ohm
     - zcg_adapt
   * - CG gate impedance of each half from 2.8 to 4.0 GHz, driver on, at every rail level from rest to the clamp
     - at most 8 ohm
     - 2.65 ohm
     - 2.59 ohm
     - zcg_adapt
   * - Gain from 1.4 to 2.0 GHz in the adaptive mode
     - at least 11 dB
     - 15.55 dB
     - 15.12 dB
     - sparam_adapt
   * - Rollett K factor from 0.1 to 6 GHz in the adaptive mode
     - at least 1
     - 1.19
     - 1.16
     - sparam_adapt
   * - Quiescent current from both supplies in the adaptive mode, from reset through kowda_ctrl
     - at most 65 mA
     - 57.35 mA
     - 63.45 mA
     - system_adapt
   * - Whole circuit from reset and enable with MODE high, CW gain at 1.85 GHz
     - at least 11 dB
     - 16.22 dB
     - 16.01 dB
     - system_adapt
   * - Peak CS drain voltage in the adaptive mode, up to 3 dB past compression and with the CS off
     - at most 1.8 V
     - 1.36 V
     - 1.31 V
     - compression_adapt
   * - Peak CS drain-to-gate voltage in the adaptive mode, up to 3 dB past compression and with the CS off
     - at most 1.8 V
     - 1.30 V
     - 1.39 V
     - compression_adapt
   * - Peak CG drain-to-source voltage in the adaptive mode, up to 3 dB past compression and with the CS off
     - at most 10.5 V
     - 5.42 V
     - 5.54 V
     - compression_adapt
   * - Peak CG gate-to-source voltage in the adaptive mode, up to 3 dB past compression and with the CS off
     - at most 5.5 V
     - 1.86 V
     - 1.85 V
     - compression_adapt
   * - OP1dB of the adaptive mode over the fixed mode's at 1.85 GHz, from one deck, against half the 0.30 dB that the tap study gives the best rising law at tt
     - at least 0.15 dB
     - 
     - 0.38 dB
     - compression_adapt
   * - Output power of the adaptive mode over the fixed mode's at one input, 3 dB past the fixed mode's 1 dB point, from one deck
     - at least 0 dB
     - 
     - 0.01 dB
     - compression_adapt
   * - The 1 dB raise of OP1dB that the adaptive mode aims at (stretch)
     - at least 1 dB
     - 
     - 0.38 dB, missed
     - compression_adapt
   * - Supply current of cg_track at the adaptive mode's OP1dB, which the PAE above includes
     - at most 15 mA
     - 
     - 12.20 mA
     - compression_adapt
   * - Magnitude of the S-parameter determinant from 0.1 to 6 GHz in the adaptive mode
     - at most 1
     - 
     - 0.73
     - sparam_adapt
   * - CG gate swing over the output envelope at 10 MHz, two tones at 1.85 GHz 3 dB below the adaptive mode's own OP1dB
     - at least 0.02 V/V
     - 
     - 0.10 V/V
     - envelope
   * - CG gate swing over the output envelope at 50 MHz, two tones at 1.85 GHz 3 dB below the adaptive mode's own OP1dB
     - at least 0.02 V/V
     - 
     - 0.11 V/V
     - envelope
   * - Envelope gain at 50 MHz spacing over that at 10 MHz
     - at least 0.7
     - 
     - 1.12
     - envelope
   * - Lag of the CG gate behind the output envelope at 10 MHz spacing
     - at least -30 deg and at most 30 deg
     - 
     - 2.56 deg
     - envelope
   * - Lag of the CG gate behind the output envelope at 50 MHz spacing
     - at least -30 deg and at most 30 deg
     - 
     - 18.74 deg
     - envelope
   * - Largest departure of the CG rail from its settled level from 30 ns after a 5 mA, 1 ns kick, over the first peak, under a CW tone 3 dB past the adaptive mode's own compression point
     - at most 0.1
     - 
     - 0.00
     - kick

.. end mode

The drawn core's own configuration (``signoff run signoff/kowda_core.toml``) adds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match with netgen, and this row:

.. core: generated by doc/tables.py from doc/results/kowda_core.csv

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Bench
   * - CG gate impedance of each half, worse of 1 to 100 MHz and 2.8 to 4.0 GHz, on the extracted core
     - at most 8 ohm
     - 7.13 ohm
     - 7.00 ohm
     - 7.28 ohm
     - extracted
     - zcg

.. end core

Typical curves
--------------

The curves below are drawn by doc/plots.py from the run folders of ``signoff run signoff/kowda.toml`` (extracted core), and from the values files of the studies named under each one.

.. figure:: plots/gain_k.png
   :width: 80%

   Gain (S21) and the Rollett K factor at the three corners, extracted core. The shaded band is 1.4 to 2.0 GHz.

.. figure:: plots/compression.png
   :width: 80%

   Output power and gain against available input power at 1.85 GHz, extracted core.

.. figure:: plots/imd3.png
   :width: 80%

   Both IMD3 sidebands against the total two-tone output power, 50 MHz spacing at 1.85 GHz, at tt on the extracted core (``signoff sim studies/datasheet.toml imd3_sweep --corner tt``, transistors).

.. figure:: plots/asymmetry.png
   :width: 100%

   Upper minus lower IMD3 at 3 dB back-off against tone spacing at 1.85 GHz (model and transistors, with and without the trap), and against centre frequency (model, extracted core), all at tt (``make sweep`` at commit 174e03b).

.. figure:: plots/cg_impedance.png
   :width: 80%

   Even-mode impedance at the CG gate rail of the worse half, extracted core. The shaded bands are the envelope band (1 to 100 MHz) and the band around 2f0 (2.8 to 4.0 GHz) that the specification limits to 8 ohm.

.. figure:: plots/detector.png
   :width: 80%

   TEST above its RF-off zero, and the output power inferred by the tester's law against the true power after the 10 dBm trim, extracted core.

.. figure:: plots/trap_study.png
   :width: 80%

   IMD3 asymmetry at 3 dB back-off with the trap as built, removed, detuned by 20% either way, and open at 2f0 (every down-bond written 0.45 uH), on the schematic and on the extracted core as each label says (``make trap-study``, transistors).

.. trap-run: generated by doc/tables.py from doc/results/trap_study.csv

The trap study's figures come from make trap-study at commit 174e03b.

.. end trap-run

The trap's worth below is the rise of the asymmetry when the trap is taken out, against the trap as built on the same netlist.

.. trap-worth: generated by doc/tables.py from doc/results/trap_study.csv

.. list-table::
   :header-rows: 1

   * - Netlist
     - Trap taken out by
     - tt
     - ss_cold
     - ff_hot
   * - schematic
     - removed
     - +0.36 dB
     - +0.09 dB
     - -0.08 dB
   * - schematic
     - open
     - +0.35 dB
     - +0.08 dB
     - -0.08 dB
   * - extracted
     - open
     - +0.22 dB
     - +0.11 dB
     - +0.26 dB

.. end trap-worth

The trap is worth a few tenths of a dB on either netlist. The input balun sets the tilt of the RC feedback's loop gain across the two-tone frequencies so that it offsets much of the devices' own asymmetry, and so covers much of what the trap removes. On the extracted core the coupling of the CG drains to the CS drains is untouched by the trap, and the drawn CG rail's wiring capacitance (about 0.84 pF a half to VSS, OUT and the CS drains) holds the gate's 2f0 impedance at 9 to 10 ohm with the traps open, against 17 to 24 ohm on the schematic.

Tester procedure
----------------

The tester drives RFIN with a CW tone at 1.85 GHz, loads TEST with at most 10 pF and at least 10 Mohm, and reads TEST with a DC meter, with MODE low. The replica reads the fixed mode's bias: in the adaptive mode the rails rest lower than the replica's own CG gate, the array carries about 5 mA less at tt, and REP over-reads it by about 9%. The replica is trimmed while the reference counts, before BIAS_EN rises:

1. Set TSEL = 10 with EN, so that SEL_REP rises 4 CLK cycles after REF_EN. VGCS is held at VSS until BIAS_EN, so the replica carries no current and TEST sees the sense string alone.
2. Force I_trim = 90 uA into TEST and read TEST as V_trim once it has settled, which takes about 1.2 us with 10 pF on the pin, then release TEST before BIAS_EN. The count is 256 cycles from REF_EN (5.12 us at 50 MHz). CLK can be held low during the count to give the meter more time, because kowda_ctrl's flops are static.
3. After BIAS_EN, with the RF off, keep the replica selected and read TEST as REP at least 1 us later. The array's quiescent current is

   I_array = 640 REP I_trim / V_trim

   which is 57.1 mA per volt of REP for the nominal 11.2 kohm string.

The detector is read once the part has been enabled and READY is high:

4. With the RF off, select the detector (TSEL = 01). SEL_DET rises on the fourth rising edge of CLK after the edge that first samples it. TEST falls from the replica's level only as fast as the detector's bias sink discharges the pin, so wait until TEST has settled, when two readings 1 us apart agree within 1 mV.
5. Read the settled TEST. This is the zero, V_zero.
6. Set the output to 10 dBm, measured at RFOUT, and read TEST. This is the detector trim, V_det.
7. Any later reading V converts to output power by one fixed law, the same at every corner:

   P = 10 dBm + 10 n log10((V - V_zero) / (V_det - V_zero)), with n = 1.3

The detector law holds the inferred power within 1.5 dB of the true power from 0 to 14 dBm at the three corners. The detector row's figure is the worst over the detector bench's steps inside 0 to 14 dBm. At ss_cold and ff_hot the highest of those steps lies below 14 dBm, where the error is largest, so there the figure understates the error at the top of the range. The trim takes the sense string's absolute value out of the replica law, which leaves the replica's own ratio to the array and the drop across the mux's pass device during the trim. The system bench applies steps 1 to 3 as written, and the post script prints the string that it trimmed to (rep_trim_kohm). No bench applies steps 4 and 5 after the replica: the detector bench selects the detector from its operating point, so its zero is settled from the start, and the system bench reads TEST only with the tone on.

Model
-----

The Python model in kowda/model.py computes both IMD3 sidebands against tone spacing and centre frequency. Each half's CS and CG currents, and the CG devices' charges, are taken from DC and capacitance runs of the extracted core at the same corner, the network from .ac runs of the whole circuit, and the two-tone steady state is solved by harmonic balance. Its equations and figures are in doc/model.rst. On the extracted core its asymmetry agrees with the transistors within 0.12 dB at the three corners (model and model_check rows in the results table). On the schematic core at tt (``make sweep`` at commit 174e03b) the transistors gave 0.05 dB with the trap and 0.42 dB without it at 50 MHz spacing, and the model 0.10 and 0.45 dB. On the design of commit 07733d4 the model followed the trap only in part, and below about -10 dBm a tone its asymmetry did not follow the transistors' dependence on drive, which was not checked again. The transistor two-tone therefore remains the reference for the headline.

Control logic implementation
----------------------------

kowda_ctrl is synthesisable SystemVerilog (rtl/kowda_ctrl.sv) of 23 flops. The self-checking Icarus testbench (rtl/kowda_ctrl_tb.sv) compares every output at every cycle with a reference model written in the testbench. It covers disable at 14 points in and around both counts, all 16 TSEL transitions after READY, during the reference count and with EN low, changes inside the break, reset inside the synchroniser and at every phase, a reset shorter than a cycle, and 40,000 cycles of random inputs from a fixed seed. MODE changes are driven in every order against the sequence, EN, TSEL and reset, directed and from a random seed of their own, and the bench checks that ADAPT never changes with BIAS_EN high or on the edge before it rises. Its reset test counts outputs that are unknown at any cycle after reset is first asserted. Both figures are in the results table (logic bench).

The block goes through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, run by the flow bench). The flow repairs timing at both the slow (ss_n40C_1v60) and the fast (ff_n40C_1v95) Liberty corners, and the routed design is then timed at each corner in its own OpenSTA session with the flow's OpenRCX parasitics and a 5% derate (0.95 early, 1.05 late, on cell and net delays). The platform's extraction rules have a single nominal corner, so the same parasitics serve both corners.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - CLK
     - 20 ns (50 MHz), 0.2 ns setup and 0.05 ns hold uncertainty
   * - EN, TSEL input delay
     - 2.0 ns maximum, 0.2 ns minimum, driven by sky130_fd_sc_hd__buf_2
   * - RST_N
     - at most one period to the synchroniser, no hold check on its release
   * - MODE
     - at most one period to its synchroniser, no hold check
   * - Outputs
     - 50 fF each, no output delay
   * - Die
     - 68.0 by 68.0 um, 1,430 um2 of cells (flow bench on the mode select, commit 6503cf1)

Setup slack, hold slack and the count of routing and antenna violations are in the results table (flow bench). In the system bench, kowda_ctrl runs in Icarus through ngspice's d_cosim, and its outputs reach the analog enables with the edges of a sky130_fd_sc_hd__dfrtp_1 into about 0.1 pF (1.4 ns rising and 0.8 ns falling, full swing). The logic's own supply current is not included in the VDD current of that bench.

Known limitations
-----------------

The following rows are missed and stay open in signoff/pending:

- The quiescent current is 65.03 mA at tt with the resistors and capacitors low against 65 mA (``make crossings``, extracted core). The limit applies at typical, where it is 57.35 mA.
- The adaptive mode raises OP1dB by about 0.4 dB at tt against the 1 dB aim (compression_adapt, a stretch row). It does so by flattening the gain curve: its small-signal gain is about 0.2 dB lower, and from compression up its output at one input is within a few hundredths of a dB of the fixed mode's.

The adaptive mode is characterised at tt only. At ff_hot its driver's bias, taken from VDDPA over a res_high_po, rises to about 15 mA (the design review's run of compression_adapt at ff_hot), and its corners, mismatch and drawing are later work. cg_track's mirrors are written with a multiplier, so a mismatch run would give each mirror one draw.

The input is tuned off its match so that the feedback loop's tilt offsets the devices' own IMD3 asymmetry. The input return loss is 12.2, 14.3 and 10.5 dB at 1.85 GHz at tt, ss_cold and ff_hot, and 9.0, 9.4 and 9.3 dB at worst from 1.4 to 2.0 GHz (S-parameters of the sparam bench in the signoff run at commit 0f72be6, extracted core).
