kowda bias reference start-up

.param tstep=2u
.csparam vdd_set={vdd}

* vddpa and the cg gate already up, as when VDD comes last
vsuppa suppa 0 {vddpa}
rsuppa suppa vddpa 1
cdecpa vddpa 0 1u
rcg_top vddpa vcg 3k
rcg_bot vcg 0 7k

* enable step at steady vdd
vsup1 sup1 0 {vdd}
rsup1 sup1 vdd1_b 1
cdec1 vdd1_b 0 100n
lvdd1 vdd1_b vdd1_l 1n
rvdd1 vdd1_l vdd1 0.1
ven1 en1_g 0 pulse(0 {vdd} {tstep} 2n 2n 1 2)
ren1 en1_g en1_b 50
len1 en1_b en1 1n
rbias1 vdd1_b bias1 10k
xref1 vdd1 0 en1 iref1_o idet1 bias_ref
vam1 iref1_o iref1 0
xcs1 vdd1 vddpa 0 bias1 iref1 vcg vgcs1 cs_bias
cgate1 vgcs1 0 2p
xdet1 idet1 idet1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 us vdd ramp, REF_EN tied high
vsup2 sup2 0 pwl(0 0 1u 0 2u {vdd})
rsup2 sup2 vdd2_b 1
cdec2 vdd2_b 0 100n
lvdd2 vdd2_b vdd2_l 1n
rvdd2 vdd2_l vdd2 0.1
ren2 vdd2_b en2 10k
rbias2 vdd2_b bias2 10k
xref2 vdd2 0 en2 iref2_o idet2 bias_ref
vam2 iref2_o iref2 0
xcs2 vdd2 vddpa 0 bias2 iref2 vcg vgcs2 cs_bias
cgate2 vgcs2 0 2p
xdet2 idet2 idet2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 ms vdd ramp, REF_EN tied high
vsup3 sup3 0 pwl(0 0 10u 0 1.01m {vdd})
rsup3 sup3 vdd3_b 1
cdec3 vdd3_b 0 100n
lvdd3 vdd3_b vdd3_l 1n
rvdd3 vdd3_l vdd3 0.1
ren3 vdd3_b en3 10k
rbias3 vdd3_b bias3 10k
xref3 vdd3 0 en3 iref3_o idet3 bias_ref
vam3 iref3_o iref3 0
xcs3 vdd3 vddpa 0 bias3 iref3 vcg vgcs3 cs_bias
cgate3 vgcs3 0 2p
xdet3 idet3 idet3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
let worst = 0
let started = 0

* A case counts as started when its final IREF is above 5 ua and within 10% of the enable case.
* Each crossing time is preset to 1 s, so a failed measure reads as a failure and not as a stale value.

* fast cases
save i(vam1) i(vam2) v(en1) v(vdd2) v(xcs1.vref) v(xcs2.vref)
tran 2n 12u 0 5n
meas tran ifin1 avg i(vam1) from=11u to=12u
meas tran ifin2 avg i(vam2) from=11u to=12u
meas tran ten1 when v(en1)=$&vdd_set/2 rise=1
meas tran t95_2 when v(vdd2)=0.95*$&vdd_set rise=1
let err1 = abs(i(vam1)/ifin1 - 1)
let err2 = abs(i(vam2)/ifin2 - 1)
let tlast1 = 1
let tlast2 = 1
let reference = ifin1

* peak of the drain reference, which feeds thin gates in cs_bias
meas tran vref_peak1 max v(xcs1.vref)
meas tran vref_peak2 max v(xcs2.vref)
let vref_peak = vref_peak1
if vref_peak2 > vref_peak
  let vref_peak = vref_peak2
end
if ifin1 > 5e-6
  meas tran tlast1 when err1=0.05 cross=last
  let settle1 = (tlast1 - ten1)*1e6
  if settle1 < 0
    let settle1 = 0
  end
  echo "settle_enable_us = $&settle1"
  let worst = settle1
  let started = started + 1
end
if abs(ifin2/reference - 1) < 0.1
  meas tran tlast2 when err2=0.05 cross=last
  let settle2 = (tlast2 - t95_2)*1e6
  if settle2 < 0
    let settle2 = 0
  end
  echo "settle_ramp_1us_us = $&settle2"
  if settle2 > worst
    let worst = settle2
  end
  let started = started + 1
end

* slow ramp
save i(vam3) v(vdd3) v(xcs3.vref)
tran 100n 1.1m 0 2u
meas tran vref_peak3 max v(xcs3.vref)
if vref_peak3 > tran1.vref_peak
  let tran1.vref_peak = vref_peak3
end
echo "vref_peak_v = $&tran1.vref_peak"
meas tran ifin3 avg i(vam3) from=1.06m to=1.1m
meas tran t95_3 when v(vdd3)=0.95*$&vdd_set rise=1
let err3 = abs(i(vam3)/ifin3 - 1)
let tlast3 = 1
if abs(ifin3/tran1.reference - 1) < 0.1
  meas tran tlast3 when err3=0.05 cross=last
  let settle3 = (tlast3 - t95_3)*1e6
  if settle3 < 0
    let settle3 = 0
  end
  echo "settle_ramp_1ms_us = $&settle3"
  if settle3 > tran1.worst
    let tran1.worst = settle3
  end
  let tran1.started = tran1.started + 1
end

if tran1.started = 3
  echo "settle_us = $&tran1.worst"
end
.endc
.end
