kowda system bench: enable sequence, then a cw tone from READY
.include $ROOT/circuits/kowda.spice
.include $ROOT/benches/board.spice

* enable sequence on a 50 MHz clock: REF_EN at 20 ns, BIAS_EN 256 cycles
* later, READY 64 cycles after that
.param t_ref = 20n
.param t_bias = {t_ref + 256*20n}
.param t_ready = {t_bias + 64*20n}
.param pin_dbm = -20
.param vemf = {2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
.param tr = 0.2n
.csparam t_ready = {t_ready}
.csparam pin_dbm = {pin_dbm}
.csparam vddpa_supply = {vddpa}

* supplies through the bench's source resistance
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.05
vvddpa vddpa_s 0 {vddpa}
rvddpa vddpa_s vddpa 0.05

* control inputs from a logic driver, 50 ohm and 0.2 ns edges
vref_en ref_en_s 0 pwl(0 0 {t_ref} 0 {t_ref+tr} {vdd})
rref_en ref_en_s ref_en 50
vbias_en bias_en_s 0 pwl(0 0 {t_bias} 0 {t_bias+tr} {vdd})
rbias_en bias_en_s bias_en 50
vsel_rep sel_rep_s 0 pwl(0 0 {t_bias+300n} 0 {t_bias+300n+tr} {vdd} {t_ready-160n} {vdd} {t_ready-160n+tr} 0)
rsel_rep sel_rep_s sel_rep 50
vdet_en det_en_s 0 pwl(0 0 {t_ready-160n} 0 {t_ready-160n+tr} {vdd})
rdet_en det_en_s det_en 50
vsel_det sel_det_s 0 pwl(0 0 {t_ready-80n} 0 {t_ready-80n+tr} {vdd})
rsel_det sel_det_s sel_det 50

* cw tone from READY
vrf gen 0 dc 0 sin(0 {vemf} 1.85g {t_ready} 0 0)

xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep board

.option method=gear
.save v(rfout) v(test) i(vvdd) i(vvddpa) i(v.xb.vvddpa_bond)
.tran 10p {t_ready+260n} {t_ready-300n} 50p

.control
set num_threads=1
run
let t_iq0 = t_ready - 260e-9
let t_iq1 = t_ready - 170e-9
let t_det = t_ready + 250e-9
meas tran ivdd avg i(vvdd) from=$&t_iq0 to=$&t_iq1
meas tran ivddpa avg i(vvddpa) from=$&t_iq0 to=$&t_iq1
meas tran rep_v find v(test) at=$&t_iq1
meas tran ibond avg i(v.xb.vvddpa_bond) from=$&t_iq0 to=$&t_iq1
meas tran det_v find v(test) at=$&t_det
let iq_vdd_ma = -ivdd*1e3
let iq_vddpa_ma = -ivddpa*1e3
let iq_ma = iq_vdd_ma + iq_vddpa_ma
let t_tone_ns = t_ready*1e9
echo "iq_vdd_ma = $&iq_vdd_ma"
echo "iq_vddpa_ma = $&iq_vddpa_ma"
echo "iq_ma = $&iq_ma"
echo "rep_v = $&rep_v"
* array current from the vddpa bond
* The bond also feeds the cg divider (VDDPA over 16.5 kohm) and the replica's mirror, taken as
* 0.28 mA. The mirror draws 0.22 to 0.31 mA over the corners (bias_op bench), and with the
* divider's resistor corner that moves this figure by under 0.2%. test_mux draws no static current.
let loads_ma = vddpa_supply/16.5 + 0.28
let array_ma = ibond*1e3 - loads_ma
echo "array_ma = $&array_ma"
echo "det_v = $&det_v"
echo "tone_start_ns = $&t_tone_ns"
echo "pin_dbm = $&pin_dbm"
linearize v(rfout)
wrdata system_rfout.txt v(rfout)
.endc
.end
