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
.csparam adapt_mode = {adapt}

* BIAS_EN fall under a held input, set by the control block for that run
.param hold = 0
.param p_hold = 0
.param bias_start = {vdd}
.param t_fall = 1
.param t_edge = 1n

* supplies
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.05
vvddpa vddpa_s 0 {vddpa}
rvddpa vddpa_s vddpa 0.05

* enables from 50 ohm drivers, test pin idle
vref_en ref_en_s 0 {vdd}
rref_en ref_en_s ref_en 50
vbias_en bias_en_s 0 pwl(0 {bias_start} {t_fall} {bias_start} {t_fall + t_edge} 0)
rbias_en bias_en_s bias_en 50
vdet_en det_en_s 0 0
rdet_en det_en_s det_en 50
vsel_det sel_det_s 0 0
rsel_det sel_det_s sel_det 50
vsel_rep sel_rep_s 0 0
rsel_rep sel_rep_s sel_rep 50
vadapt adapt_s 0 {adapt*vdd}
radapt adapt_s adapt 50

* generator; the amplitude changes at the zero crossings between steps
brf gen 0 v = 2*sqrt(2*50*1e-3*pow(10, ((1 - hold)*(p_first + min(floor(time/t_step), steps-1)) + hold*p_hold)/10)) * sin(2*pi*1.85e9*time)

xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep adapt board

* the cs drain currents are read inside the merged devices of the extracted core
.option method=gear
.save v(rfout) i(vvdd) i(vvddpa)
+ v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn)
+ v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid)
+ v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
+ @m.xb.xdut.xcore.xxcell0_mid_inp_vss.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xdut.xcore.xxcell1_mid_inp_vss.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xdut.xcore.xxcell2_mid_inp_vss.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xdut.xcore.xxcell3_mid_inp_vss.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xdut.xcore.xxcell4_mid_inn_vss.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xdut.xcore.xxcell5_mid_inn_vss.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xdut.xcore.xxcell6_mid_inn_vss.msky130_fd_pr__nfet_01v8[id]
+ @m.xb.xdut.xcore.xxcell7_mid_inn_vss.msky130_fd_pr__nfet_01v8[id]

* every device of cg_track that draws from VDDPA, for the driver's own supply current
.save v(xb.xdut.vcg_rail) v(xb.xdut.vcg_rest)
.save @m.xb.xdut.xcg_track.xmfo.msky130_fd_pr__nfet_05v0_nvt[id]
+ @m.xb.xdut.xcg_track.xmas.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xcg_track.xmbe.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xcg_track.xmrb_ld.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xcg_track.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xcg_track.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xcg_track.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xb.xdut.xcg_track.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1

* times, set before the first run so that they outlive its plots
let t_sample = 1/(1.85e9*54)
let t_stop = steps*t_step
let fall_at = 20n
let fall_stop = fall_at + 140n

* staircase with the bias on
tran $&t_sample $&t_stop 0 20p
echo "p_first_dbm = $&p_first"
echo "steps = $&steps"
let t_step_ns = t_step*1e9
echo "t_step_ns = $&t_step_ns"
echo "vdd_v = $&vdd_v"
echo "vddpa_v = $&vddpa_v"
echo "adapt = $&adapt_mode"
linearize v(rfout) i(vvdd) i(vvddpa) v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn) v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid) @m.xb.xdut.xcore.xxcell0_mid_inp_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell1_mid_inp_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell2_mid_inp_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell3_mid_inp_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell4_mid_inn_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell5_mid_inn_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell6_mid_inn_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell7_mid_inn_vss.msky130_fd_pr__nfet_01v8[id] v(xb.xdut.vcg_rail) v(xb.xdut.vcg_rest) @m.xb.xdut.xcg_track.xmfo.msky130_fd_pr__nfet_05v0_nvt[id] @m.xb.xdut.xcg_track.xmas.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmbe.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmrb_ld.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata compression_rfout.txt v(rfout) i(vvdd) i(vvddpa)
wrdata compression_driver.txt v(xb.xdut.vcg_rail) v(xb.xdut.vcg_rest) @m.xb.xdut.xcg_track.xmfo.msky130_fd_pr__nfet_05v0_nvt[id] @m.xb.xdut.xcg_track.xmas.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmbe.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmrb_ld.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmpa.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xdut.xcg_track.xmpb2.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata compression_mid.txt v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_ports.txt v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn)
wrdata compression_id.txt @m.xb.xdut.xcore.xxcell0_mid_inp_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell1_mid_inp_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell2_mid_inp_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell3_mid_inp_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell4_mid_inn_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell5_mid_inn_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell6_mid_inn_vss.msky130_fd_pr__nfet_01v8[id] @m.xb.xdut.xcore.xxcell7_mid_inn_vss.msky130_fd_pr__nfet_01v8[id]

* step 3 dB past the 1 dB point, found from the output tone of each step's last 20 periods as
* the post script finds it, which checks the step that this prints
let per_step = floor(t_step/t_sample + 0.5)
let window = 20*54
let phase = 2*pi*vector(window)/54
let gain = vector(steps)
let k = 0
while k < steps
  let last = (k + 1)*per_step - 1
  let tone = v(rfout)[last - window + 1, last]
  let gain[k] = db(sqrt(mean(tone*cos(phase))^2 + mean(tone*sin(phase))^2)) - k
  let k = k + 1
end
let hold_step = steps - 1
let k = 1
while k < steps
  if gain[0] - gain[k] >= 1
    let share = (1 - (gain[0] - gain[k - 1]))/(gain[k - 1] - gain[k])
    let hold_step = min(ceil(k - 1 + share + 3), steps - 1)
    break
  end
  let k = k + 1
end
let p_hold_dbm = p_first + hold_step
echo "fall_p_in_dbm = $&p_hold_dbm"
set p_hold_dbm = $&p_hold_dbm

* the same staircase with BIAS_EN low, from rest, since BIAS_EN can fall while the
* upconverter drives RFIN and the cs gates then swing below VSS.
* reset first: without it the operating point starts from the last solution, and the
* cs drains at rest came out up to 50 mV high
alterparam bias_start = 0
reset
tran $&t_sample $&t_stop 0 20p
linearize v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn) v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_off_mid.txt v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_off_ports.txt v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn)

* BIAS_EN falls in 1 ns, as from the sequencer's flop, 20 ns into that step's input from the
* biased state, and the run goes on until the cs drains have settled (7 windows of 20 ns)
let t_fall_ns = fall_at*1e9
echo "t_fall_ns = $&t_fall_ns"
alterparam bias_start = $&vdd_v
alterparam hold = 1
alterparam p_hold = $p_hold_dbm
alterparam t_fall = $&fall_at
reset
tran $&t_sample $&fall_stop 0 20p
linearize v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn) v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_fall_mid.txt v(xb.xdut.xcore.xcell0_mid) v(xb.xdut.xcore.xcell1_mid) v(xb.xdut.xcore.xcell2_mid) v(xb.xdut.xcore.xcell3_mid) v(xb.xdut.xcore.xcell4_mid) v(xb.xdut.xcore.xcell5_mid) v(xb.xdut.xcore.xcell6_mid) v(xb.xdut.xcore.xcell7_mid)
wrdata compression_fall_ports.txt v(xb.xdut.inp) v(xb.xdut.inn) v(xb.xdut.outp) v(xb.xdut.outn) v(xb.xdut.cgp) v(xb.xdut.cgn)

* the adaptive deck runs the first staircase again in the fixed mode, for the comparison
if adapt_mode > 0
  alterparam adapt = 0
  alterparam hold = 0
  alterparam t_fall = 1
  reset
  tran $&t_sample $&t_stop 0 20p
  linearize v(rfout) i(vvdd) i(vvddpa)
  wrdata compression_fixed_rfout.txt v(rfout) i(vvdd) i(vvddpa)
end
.endc
