.include $ROOT/circuits/kowda.spice
.include $ROOT/circuits/kowda_top.spice
.include $ROOT/benches/board.spice

* kowda_ctrl compiled by make rtl
.model kowda_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kowda_ctrl.vvp"] delay=0.3n

* 50 MHz clock with rising edges at t_clk + k*t_clk_period. RST_N is released between the first two
* edges, the synchroniser takes two more, and REF_EN rises at the third, which samples EN high.
* BIAS_EN follows 256 edges later and READY 64 after that.
.param t_clk = 10n
.param t_clk_period = 20n
.param t_ref = {t_clk + 3*t_clk_period}
.param t_bias = {t_ref + 256*t_clk_period}
.param t_ready = {t_bias + 64*t_clk_period}
.param pin_dbm = -20
.param vemf = {2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
.param tr = 0.5n
.param i_trim = 90u
.csparam t_ref = {t_ref}
.csparam t_bias = {t_bias}
.csparam i_trim = {i_trim}
.csparam t_ready = {t_ready}
.csparam pin_dbm = {pin_dbm}
.csparam vddpa_supply = {vddpa}
.csparam vdd_supply = {vdd}

* supplies through the bench's source resistance
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.05
vvddpa vddpa_s 0 {vddpa}
rvddpa vddpa_s vddpa 0.05

* logic inputs from 50 ohm drivers, each change half a period from a clock edge
* Replica is selected with EN, so SEL_REP rises 80 ns after REF_EN, while the array is still off.
* Detector is selected at the edge 160 ns before READY, which drops SEL_REP and raises DET_EN, and
* SEL_DET rises 80 ns before READY.
vclk clk_s 0 pulse(0 {vdd} {t_clk-tr/2} {tr} {tr} {t_clk_period/2-tr} {t_clk_period})
rclk clk_s clk 50
vrst_n rst_n_s 0 pwl(0 0 {t_clk+t_clk_period/2} 0 {t_clk+t_clk_period/2+tr} {vdd})
rrst_n rst_n_s rst_n 50
ven en_s 0 pwl(0 0 {t_ref-t_clk_period/2} 0 {t_ref-t_clk_period/2+tr} {vdd})
ren en_s en 50
vtsel1 tsel1_s 0 pwl(0 0 {t_ref-t_clk_period/2} 0 {t_ref-t_clk_period/2+tr} {vdd} {t_ready-170n} {vdd} {t_ready-170n+tr} 0)
rtsel1 tsel1_s tsel1 50
vtsel0 tsel0_s 0 pwl(0 0 {t_ready-170n} 0 {t_ready-170n+tr} {vdd})
rtsel0 tsel0_s tsel0 50
vmode mode_s 0 {mode*vdd}
rmode mode_s mode 50

* replica trim
* The tester forces i_trim into TEST from 200 ns after REF_EN until 100 ns before BIAS_EN, and
* reads the sense string alone, since VGCS is held at VSS until BIAS_EN.
itrim 0 test pwl(0 0 {t_ref+200n} 0 {t_ref+210n} {i_trim} {t_bias-110n} {i_trim} {t_bias-100n} 0)

* tester's meter for the trim reading
* The transient keeps no record before t_ready - 300 ns, so the meter samples TEST until 150 ns
* before BIAS_EN and holds it to be measured later.
etrim_probe trim_probe 0 test 0 1
strim_hold trim_probe trim_held trim_gate 0 meter_switch
vtrim_gate trim_gate 0 pwl(0 1 {t_bias-150n} 1 {t_bias-150n+tr} 0)
ctrim_held trim_held 0 1n
.model meter_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

* cw tone from READY
vrf gen 0 dc 0 sin(0 {vemf} 1.85g {t_ready} 0 0)

xb gen rfout vdd vddpa test clk rst_n en tsel1 tsel0 mode ready board_top

* The clock edges hold the step near 16 ps in the gain window. At the 50 ps limit alone the step
* there is about 40 ps and gear reads the gain about 1.1 dB low.
.option method=gear
.save v(rfout) v(test) v(ready) v(trim_held) i(vvdd) i(vvddpa) i(v.xb.vvddpa_bond)

* every device of cg_track that draws from VDDPA, whose current the bond also carries in the adaptive mode
.save @m.xb.xdut.xanalog.xcg_track.xmfo.msky130_fd_pr__nfet_05v0_nvt[id]
+ @m.xb.xdut.xanalog.xcg_track.xmas.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xanalog.xcg_track.xmbe.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xanalog.xcg_track.xmrb_ld.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xanalog.xcg_track.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xanalog.xcg_track.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xanalog.xcg_track.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xanalog.xcg_track.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[id]
.tran 10p {t_ready+260n} {t_ready-300n} 50p

.control
set num_threads=1
run
let t_iq0 = t_ready - 260e-9
let t_iq1 = t_ready - 170e-9
let t_det = t_ready + 250e-9
meas tran ivdd avg i(vvdd) from=$&t_iq0 to=$&t_iq1
meas tran ivddpa avg i(vvddpa) from=$&t_iq0 to=$&t_iq1
meas tran rep_trim_v find v(trim_held) at=$&t_iq1
meas tran rep_v find v(test) at=$&t_iq1
meas tran ibond avg i(v.xb.vvddpa_bond) from=$&t_iq0 to=$&t_iq1
let track_i = abs(@m.xb.xdut.xanalog.xcg_track.xmfo.msky130_fd_pr__nfet_05v0_nvt[id]) + abs(@m.xb.xdut.xanalog.xcg_track.xmas.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xb.xdut.xanalog.xcg_track.xmbe.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xb.xdut.xanalog.xcg_track.xmrb_ld.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xb.xdut.xanalog.xcg_track.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xb.xdut.xanalog.xcg_track.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xb.xdut.xanalog.xcg_track.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xb.xdut.xanalog.xcg_track.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran itrack avg track_i from=$&t_iq0 to=$&t_iq1
meas tran det_v find v(test) at=$&t_det
* READY must rise at the pin within half a clock period after its expected edge, or this measure
* fails and voids the run. d_cosim only warns when the compiled image is missing and then holds
* every output low, so this is also the check that kowda_ctrl ran.
let v_half = vdd_supply/2
let t_ready_late = t_ready + 10e-9
meas tran t_ready_pin when v(ready)=$&v_half rise=1 from=$&t_ready to=$&t_ready_late
let iq_vdd_ma = -ivdd*1e3
let iq_vddpa_ma = -ivddpa*1e3
let iq_ma = iq_vdd_ma + iq_vddpa_ma
let t_tone_ns = t_ready*1e9
echo "iq_vdd_ma = $&iq_vdd_ma"
echo "iq_vddpa_ma = $&iq_vddpa_ma"
echo "iq_ma = $&iq_ma"
echo "rep_v = $&rep_v"
let rep_trim_ua = i_trim*1e6
echo "rep_trim_v = $&rep_trim_v"
echo "rep_trim_ua = $&rep_trim_ua"
* array current from the vddpa bond
* The bond also feeds cg_track, read from its devices, the cg divider (VDDPA over 15.2 kohm) and the replica's mirror, taken as
* 0.44 mA. The mirror draws 0.36 to 0.51 mA over the corners (scratch deck of the whole circuit at
* rest), and with the divider's resistor corner that moves this figure by under 0.2%. test_mux
* draws no static current.
let loads_ma = vddpa_supply/15.2 + 0.44
let track_ma = itrack*1e3
echo "track_ma = $&track_ma"
let array_ma = ibond*1e3 - loads_ma - track_ma
echo "array_ma = $&array_ma"
echo "det_v = $&det_v"
echo "tone_start_ns = $&t_tone_ns"
let ready_delay_ns = (t_ready_pin - t_ready)*1e9
echo "ready_delay_ns = $&ready_delay_ns"
echo "pin_dbm = $&pin_dbm"
linearize v(rfout)
wrdata system_rfout.txt v(rfout)
.endc
