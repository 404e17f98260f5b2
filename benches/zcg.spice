kowda cg gate impedance, even mode

.include $ROOT/circuits/kowda.spice
.include $ROOT/benches/board.spice

* supplies
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.05
vvddpa vddpa_s 0 {vddpa}
rvddpa vddpa_s vddpa 0.05

* bias enabled from 50 ohm drivers, detector and test pin idle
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

* board, rf input terminated by the generator's 50 ohm
vgen gen 0 0
xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep adapt board

* equal in-phase 1 A ac currents into both cg rails
iinjp 0 xb.xdut.cgp dc 0 ac 1
iinjn 0 xb.xdut.cgn dc 0 ac 1

.control
set num_threads=1
save xb.xdut.cgp xb.xdut.cgn

* envelope band
ac dec 50 1meg 100meg
let zp = mag(v(xb.xdut.cgp))
let zn = mag(v(xb.xdut.cgn))
meas ac zenv_p max zp
meas ac zenv_n max zn
if zenv_p > zenv_n
  set zenv = "$&zenv_p"
else
  set zenv = "$&zenv_n"
end

* second-harmonic band
ac lin 121 2.8g 4.0g
let zp = mag(v(xb.xdut.cgp))
let zn = mag(v(xb.xdut.cgn))
meas ac z2f0_p max zp
meas ac z2f0_n max zn
if z2f0_p > z2f0_n
  set z2f0 = "$&z2f0_p"
else
  set z2f0 = "$&z2f0_n"
end

* worse half and worse band
echo "zenv_max_ohm = $zenv"
echo "z2f0_max_ohm = $z2f0"
if $z2f0 > $zenv
  echo "zmax_ohm = $z2f0"
else
  echo "zmax_ohm = $zenv"
end

* whole band for the datasheet's plot
ac dec 40 1meg 6g
let zp = mag(v(xb.xdut.cgp))
let zn = mag(v(xb.xdut.cgn))
wrdata zcg_sweep.txt zp zn
.endc
.end
