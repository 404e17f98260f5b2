kowda detector staircase: rf off, then a cw tone in 2 dB steps, read at TEST
.include $ROOT/circuits/kowda.spice
.include $ROOT/benches/board.spice

* step 0 has the rf off for the tester's zero; each step is 370 whole periods
.param p_first = -18
.param p_step = 2
.param steps = 12
.param t_step = 200n
.csparam p_first = {p_first}
.csparam p_step = {p_step}
.csparam steps = {steps}
.csparam t_step = {t_step}

* supplies
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.05
vvddpa vddpa_s 0 {vddpa}
rvddpa vddpa_s vddpa 0.05

* enables from 50 ohm drivers, detector selected
vref_en ref_en_s 0 {vdd}
rref_en ref_en_s ref_en 50
vbias_en bias_en_s 0 {vdd}
rbias_en bias_en_s bias_en 50
vdet_en det_en_s 0 {vdd}
rdet_en det_en_s det_en 50
vsel_det sel_det_s 0 {vdd}
rsel_det sel_det_s sel_det 50
vsel_rep sel_rep_s 0 0
rsel_rep sel_rep_s sel_rep 50
vadapt adapt_s 0 0
radapt adapt_s adapt 50

* generator
brf gen 0 v = (time < t_step ? 0 : 2*sqrt(2*50*1e-3*pow(10, (p_first + p_step*(min(floor(time/t_step), steps-1) - 1))/10))) * sin(2*pi*1.85e9*time)

xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep adapt board

.option method=gear
.save v(rfout) v(test)
.tran 10p {steps*t_step} 0 25p

.control
set num_threads=1
run
echo "p_first_dbm = $&p_first"
echo "p_step_db = $&p_step"
echo "steps = $&steps"
let t_step_ns = t_step*1e9
echo "t_step_ns = $&t_step_ns"
linearize v(rfout) v(test)
wrdata detector_record.txt v(rfout) v(test)
.endc
.end
