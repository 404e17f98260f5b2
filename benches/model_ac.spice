* kowda small-signal responses for the model, included by benches/model.py, which sets ac_drive
* (generator volts) and ac_cs, ac_cg, ac_cgg (amps into each half's cs, cg and cg gate ports, signed by mode).
* pa_array and the leaf cells come from $SIGNOFF_NETLIST.
.include $ROOT/circuits/kowda.spice
.include $ROOT/benches/board.spice

* supplies
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.05
vvddpa vddpa_s 0 {vddpa}
rvddpa vddpa_s vddpa 0.05

* enables from 50 ohm drivers, test pin idle
vref_en ref_en_s 0 {vdd}
rref_en ref_en_s ref_en 50
vbias_en bias_en_s 0 {vdd}
rbias_en bias_en_s bias_en 50
vdet_en det_en_s 0 0
rdet_en det_en_s det_en 50
vsel_det sel_det_s 0 0
rsel_det sel_det_s sel_det 50
vsel_rep sel_rep_s 0 0
rsel_rep sel_rep_s sel_rep 50
vadapt adapt_s 0 0
radapt adapt_s adapt 50

* generator
vgen gen 0 dc 0 ac {ac_drive}
xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep adapt board

* cs drain current of each cell, drawn from its drain to the chip ground
ics0 xb.xdut.xcore.xcell0_mid xb.vss_p dc 0 ac {ac_cs/4}
ics1 xb.xdut.xcore.xcell1_mid xb.vss_p dc 0 ac {ac_cs/4}
ics2 xb.xdut.xcore.xcell2_mid xb.vss_p dc 0 ac {ac_cs/4}
ics3 xb.xdut.xcore.xcell3_mid xb.vss_p dc 0 ac {ac_cs/4}
ics4 xb.xdut.xcore.xcell4_mid xb.vss_p dc 0 ac {ac_cs_n/4}
ics5 xb.xdut.xcore.xcell5_mid xb.vss_p dc 0 ac {ac_cs_n/4}
ics6 xb.xdut.xcore.xcell6_mid xb.vss_p dc 0 ac {ac_cs_n/4}
ics7 xb.xdut.xcore.xcell7_mid xb.vss_p dc 0 ac {ac_cs_n/4}

* cg drain current of each cell, from its drain into its source
icg0 xb.xdut.outp xb.xdut.xcore.xcell0_mid dc 0 ac {ac_cg/4}
icg1 xb.xdut.outp xb.xdut.xcore.xcell1_mid dc 0 ac {ac_cg/4}
icg2 xb.xdut.outp xb.xdut.xcore.xcell2_mid dc 0 ac {ac_cg/4}
icg3 xb.xdut.outp xb.xdut.xcore.xcell3_mid dc 0 ac {ac_cg/4}
icg4 xb.xdut.outn xb.xdut.xcore.xcell4_mid dc 0 ac {ac_cg_n/4}
icg5 xb.xdut.outn xb.xdut.xcore.xcell5_mid dc 0 ac {ac_cg_n/4}
icg6 xb.xdut.outn xb.xdut.xcore.xcell6_mid dc 0 ac {ac_cg_n/4}
icg7 xb.xdut.outn xb.xdut.xcore.xcell7_mid dc 0 ac {ac_cg_n/4}

* cg gate charge current of each cell, from the cg gate into its source
icgg0 xb.xdut.cgp xb.xdut.xcore.xcell0_mid dc 0 ac {ac_cgg/4}
icgg1 xb.xdut.cgp xb.xdut.xcore.xcell1_mid dc 0 ac {ac_cgg/4}
icgg2 xb.xdut.cgp xb.xdut.xcore.xcell2_mid dc 0 ac {ac_cgg/4}
icgg3 xb.xdut.cgp xb.xdut.xcore.xcell3_mid dc 0 ac {ac_cgg/4}
icgg4 xb.xdut.cgn xb.xdut.xcore.xcell4_mid dc 0 ac {ac_cgg_n/4}
icgg5 xb.xdut.cgn xb.xdut.xcore.xcell5_mid dc 0 ac {ac_cgg_n/4}
icgg6 xb.xdut.cgn xb.xdut.xcore.xcell6_mid dc 0 ac {ac_cgg_n/4}
icgg7 xb.xdut.cgn xb.xdut.xcore.xcell7_mid dc 0 ac {ac_cgg_n/4}
