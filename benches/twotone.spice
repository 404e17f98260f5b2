* kowda tone drive, run by benches/twotone.py, which sets p_tone (available power of each tone, dBm),
* tones (1 for a cw tone at f_cw, 2 for the pair at f_low and f_high), t_stop, t_start and t_step,
* the record's sample step
* pa_array and the leaf cells come from $SIGNOFF_NETLIST. a schematic included here would
* shadow the extracted core, since ngspice keeps the first definition.
.include $ROOT/circuits/kowda.spice
.include $ROOT/benches/board.spice

.param f_low = 1.825g
.param f_high = 1.875g
.param f_cw = 1.85g
.param a_tone = {2*sqrt(2*50*1e-3*pow(10, p_tone/10))}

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
vadapt adapt_s 0 {adapt*vdd}
radapt adapt_s adapt 50

* generator, from the operating point
brf gen 0 v = a_tone * (tones == 1 ? sin(2*pi*f_cw*time) : sin(2*pi*f_low*time) + sin(2*pi*f_high*time))

xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep adapt board

.option method=gear
.save v(rfout)
.tran {t_step} {t_stop} {t_start} 10p

.control
set num_threads=1
run
linearize v(rfout)
wrdata tone_rfout.txt v(rfout)
.endc
