kowda even-mode kick on the board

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

* equal 5 mA kicks into both cg rails and the drain centre tap, 50 ps edges
ikickp 0 xb.xdut.cgp pulse(0 5m 1n 50p 50p 200p 1)
ikickn 0 xb.xdut.cgn pulse(0 5m 1n 50p 50p 200p 1)
ikickd 0 xb.vddpa_p pulse(0 5m 1n 50p 50p 200p 1)

.options method=gear
.control
set num_threads=1
save xb.xdut.outp xb.xdut.outn xb.xdut.cgp xb.xdut.cgn
tran 5p 102n 0 10p

* even mode of the drains, less its value before the kick
let even = (v(xb.xdut.outp) + v(xb.xdut.outn))/2
meas tran even_rest find even at=0.9n
let swing = even - even_rest
let ring = abs(swing)
meas tran first_peak_v max ring from=1n to=10n

* late windows, half the peak-to-peak so that slow bias drift is not read as ringing
* the run goes 2 ns past the last window because the final time point can jump by a microvolt.
meas tran top_30 max swing from=30n to=40n
meas tran bottom_30 min swing from=30n to=40n
meas tran top_60 max swing from=60n to=70n
meas tran bottom_60 min swing from=60n to=70n
meas tran top_90 max swing from=90n to=100n
meas tran bottom_90 min swing from=90n to=100n
let peak_30_40 = (top_30 - bottom_30)/2
let peak_60_70 = (top_60 - bottom_60)/2
let peak_90_100 = (top_90 - bottom_90)/2
echo "peak_30_40_v = $&peak_30_40"
echo "peak_60_70_v = $&peak_60_70"
echo "peak_90_100_v = $&peak_90_100"

* ringing that grows from one late window to the next prints growing = 1 and no ratio, because a slow
* oscillation can still sit below a tenth of the kick at 30 ns. the floor covers solver noise and slow
* bias settling, which moves the late windows by a few tens of nanovolts.
let floor = 1e-8 + 1e-6*first_peak_v
if (peak_60_70 > 1.2*peak_30_40 + floor) | (peak_90_100 > 1.2*peak_60_70 + floor)
  echo "growing = 1"
else
  let ratio = peak_30_40/first_peak_v
  echo "growing = 0"
  echo "decay_ratio = $&ratio"
end
.endc
.end
