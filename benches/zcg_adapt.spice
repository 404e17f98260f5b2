kowda cg gate impedance, even mode, adaptive cg bias across the law's range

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
vadapt adapt_s 0 {vdd}
radapt adapt_s adapt 50

* board, rf input terminated by the generator's 50 ohm
vgen gen 0 0
xb gen rfout vdd vddpa test ref_en bias_en det_en sel_det sel_rep adapt board

* equal in-phase 1 A ac currents into both cg rails
iinjp 0 xb.xdut.cgp dc 0 ac 1
iinjn 0 xb.xdut.cgn dc 0 ac 1

* the driver's operating point under drive
* Drive moves the driver only through the rectified current that the sensor draws from its
* feedback node, so the same dc current, stepped over the law's range from rest to the clamp,
* sets the rails where drive puts them.
ilaw xb.xdut.xcg_track.fb 0 dc 0

.control
set num_threads=1
save xb.xdut.cgp xb.xdut.cgn xb.xdut.vcg_rail xb.xdut.vcg_rest
let zenv = 0
let z2f0 = 0
let step = 0
foreach level 0 110e-6 220e-6 330e-6
  alter ilaw dc = $level
  op
  let rise = v(xb.xdut.vcg_rail) - v(xb.xdut.vcg_rest)
  echo "rail_rise_{$&step}_v = $&rise"

  * envelope band
  ac dec 50 1meg 100meg
  let zp = vecmax(mag(v(xb.xdut.cgp)))
  let zn = vecmax(mag(v(xb.xdut.cgn)))
  let zhere = max(zp, zn)
  echo "zenv_{$&step}_ohm = $&zhere"
  let zenv = max(zenv, zhere)

  * second-harmonic band
  ac lin 121 2.8g 4.0g
  let zp = vecmax(mag(v(xb.xdut.cgp)))
  let zn = vecmax(mag(v(xb.xdut.cgn)))
  let z2f0 = max(z2f0, max(zp, zn))
  let step = step + 1
end

* worse half, band and rail level
echo "zenv_max_ohm = $&zenv"
echo "z2f0_max_ohm = $&z2f0"
.endc
.end
