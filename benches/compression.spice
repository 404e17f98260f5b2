kowda single-tone compression staircase at 1.85 GHz
.include $ROOT/circuits/pa_array.spice
.include $ROOT/circuits/kowda.spice
.include $ROOT/benches/board.spice

* staircase of available input power, 1 dB a step, each step 37 whole periods
.param p_first = -16
.param steps = 26
.param t_step = 20n
.csparam p_first = {p_first}
.csparam steps = {steps}
.csparam t_step = {t_step}
.csparam vdd_v = {vdd}
.csparam vddpa_v = {vddpa}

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

* generator; the amplitude changes at the zero crossings between steps
brf gen 0 v = 2*sqrt(2*50*1e-3*pow(10, (p_first + min(floor(time/t_step), steps-1))/10)) * sin(2*pi*1.85e9*time)

xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep board

.option method=gear
.save v(rfout) i(vvdd) i(vvddpa)
+ v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn)
+ v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid)
+ v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)

.control
set num_threads=1

* staircase with the bias on
let t_sample = 1/(1.85e9*54)
let t_stop = steps*t_step
tran $&t_sample $&t_stop 0 20p
echo "p_first_dbm = $&p_first"
echo "steps = $&steps"
let t_step_ns = t_step*1e9
echo "t_step_ns = $&t_step_ns"
echo "vdd_v = $&vdd_v"
echo "vddpa_v = $&vddpa_v"
linearize v(rfout) i(vvdd) i(vvddpa) v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn) v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_rfout.txt v(rfout) i(vvdd) i(vvddpa)
wrdata compression_mid.txt v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_ports.txt v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn)

* the same staircase with BIAS_EN low, from rest, since BIAS_EN can fall while the
* upconverter drives RFIN and the cs gates then swing below VSS.
* reset first: without it the operating point starts from the last solution, and the
* cs drains at rest came out up to 50 mV high
reset
alter vbias_en dc=0
tran $&t_sample $&t_stop 0 20p
linearize v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn) v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_off_mid.txt v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_off_ports.txt v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn)
.endc
.end
