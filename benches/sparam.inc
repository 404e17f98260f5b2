.include $ROOT/circuits/kowda.spice
.include $ROOT/benches/board.spice

* supplies
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.05
vvddpa vddpa_s 0 {vddpa}
rvddpa vddpa_s vddpa 0.05

* enables held high, test pin idle
vref_en ref_en_s 0 {vdd}
rref_en ref_en_s ref_en 50
vbias_en bias_en_s 0 {vdd}
rbias_en bias_en_s bias_en 50
vdet_en det_en 0 0
vsel_det sel_det 0 0
vsel_rep sel_rep 0 0
vadapt adapt 0 {adapt*vdd}

* ports carry their own 50 ohm, so the board's source and load are shorted and opened
vp1 gen 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep adapt board rs=1m rl=1g

.control
set num_threads=1
sp lin 591 0.1g 6g
let Rbase = 50
wrs2p sparam.s2p
.endc
