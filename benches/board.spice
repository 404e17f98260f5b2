* package and board around kowda
* gen is the generator's open-circuit node and rfout the board side of the output, loaded by rl.
* The sparam bench sets rs and rl out of the way, since its ports carry their own 50 ohm.
* vcg damping, which a corner parameter may override
.param vcg_damp = 2

.subckt board gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep adapt params: rs=50 rl=50

* rf source and load
rsrc gen rfin_b {rs}
rload rfout 0 {rl}

* rf pads, two bonds each
lrfin rfin_b rfin_l 0.5n
rrfin rfin_l rfin_p 0.05
lrfout rfout_p rfout_l 0.5n
rrfout rfout_l rfout 0.05

* supplies, board decoupling and bonds
cvdd_b vdd vdd_esl 100n
lvdd_esl vdd_esl 0 0.4n
lvdd vdd vdd_l 1n
rvdd vdd_l vdd_p 0.1
cvddpa_b vddpa vddpa_esl 1u
lvddpa_esl vddpa_esl 0 0.4n
vvddpa_bond vddpa vddpa_m 0 $ chip side of the decoupler, read by the system bench
lvddpa vddpa_m vddpa_l 0.5n
rvddpa vddpa_l vddpa_p 0.05

* ground, four bonds in parallel
lvss vss_p vss_l 0.25n
rvss vss_l 0 0.025

* package ground under the trap down-bonds
ltgnd tgnd_p 0 0.05n

* off-chip cg decoupling
lvcg vcg_p vcg_l 1n
rvcg vcg_l vcg_b 0.1
rvcg_damp vcg_b vcg_c {vcg_damp}
lvcg_esl vcg_c vcg_esl 0.4n
cvcg vcg_esl 0 220n

* tester load on TEST
ltest test_p test_l 1n
rtest_bond test_l test 0.1
ctest test 0 10p
rtest test 0 10meg

* logic inputs
lref_en ref_en ref_en_p 1n
lbias_en bias_en bias_en_p 1n
ldet_en det_en det_en_p 1n
lsel_det sel_det sel_det_p 1n
lsel_rep sel_rep sel_rep_p 1n
ladapt adapt adapt_p 1n

xdut rfin_p rfout_p vddpa_p vdd_p vss_p tgnd_p vcg_p test_p ref_en_p bias_en_p det_en_p sel_det_p sel_rep_p adapt_p kowda
.ends board

* the same board around the chip top, whose logic pins take the place of the enables
.subckt board_top gen rfout vdd vddpa test clk rst_n en tsel1 tsel0 mode ready params: rs=50 rl=50

* rf source and load
rsrc gen rfin_b {rs}
rload rfout 0 {rl}

* rf pads, two bonds each
lrfin rfin_b rfin_l 0.5n
rrfin rfin_l rfin_p 0.05
lrfout rfout_p rfout_l 0.5n
rrfout rfout_l rfout 0.05

* supplies, board decoupling and bonds
cvdd_b vdd vdd_esl 100n
lvdd_esl vdd_esl 0 0.4n
lvdd vdd vdd_l 1n
rvdd vdd_l vdd_p 0.1
cvddpa_b vddpa vddpa_esl 1u
lvddpa_esl vddpa_esl 0 0.4n
vvddpa_bond vddpa vddpa_m 0 $ chip side of the decoupler, read by the system bench
lvddpa vddpa_m vddpa_l 0.5n
rvddpa vddpa_l vddpa_p 0.05

* ground, four bonds in parallel
lvss vss_p vss_l 0.25n
rvss vss_l 0 0.025

* package ground under the trap down-bonds
ltgnd tgnd_p 0 0.05n

* off-chip cg decoupling
lvcg vcg_p vcg_l 1n
rvcg vcg_l vcg_b 0.1
rvcg_damp vcg_b vcg_c {vcg_damp}
lvcg_esl vcg_c vcg_esl 0.4n
cvcg vcg_esl 0 220n

* tester load on TEST
ltest test_p test_l 1n
rtest_bond test_l test 0.1
ctest test 0 10p
rtest test 0 10meg

* logic pins, READY loaded by the tester
lclk clk clk_p 1n
lrst_n rst_n rst_n_p 1n
len en en_p 1n
ltsel1 tsel1 tsel1_p 1n
ltsel0 tsel0 tsel0_p 1n
lmode mode mode_p 1n
lready ready_p ready 1n
cready ready 0 5p

xdut rfin_p rfout_p vddpa_p vdd_p vss_p tgnd_p vcg_p test_p clk_p rst_n_p en_p tsel1_p tsel0_p mode_p ready_p kowda_top
.ends board_top
