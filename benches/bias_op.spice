kowda bias operating point

* supplies with board decoupling and bonds, metered at the pins
vsup sup 0 pwl(0 0 0.5u 0 1.5u {vdd})
rsup sup vdd_b 1
cdec vdd_b 0 100n
lvdd vdd_b vdd_l 1n
rvdd vdd_l vdd_p 0.1
vam_vdd vdd_p vdd 0
vsuppa suppa 0 pwl(0 0 0.5u 0 1.5u {vddpa})
rsuppa suppa vddpa_b 1
cdecpa vddpa_b 0 1u
lvddpa vddpa_b vddpa_l 0.5n
rvddpa vddpa_l vddpa_p 0.05
vam_vddpa vddpa_p vddpa 0

* enables tied high
rref_en vdd_b ref_en 10k
rbias_en vdd_b bias_en 10k

* cg gate at 0.65 vddpa as from cg_bias, kept off the measured vddpa source
vsupcg supcg 0 pwl(0 0 0.5u 0 1.5u {vddpa})
rcg_top supcg vcg 3.5k
rcg_bot vcg 0 6.5k

xref vdd 0 ref_en iref_o idet_o bias_ref
vam_iref iref_o iref 0
vam_idet idet_o idet 0
xcs vdd vddpa 0 bias_en iref vcg vgcs cs_bias
xrep vddpa vdd 0 vgcs vcg rep replica

* loads: detector input diode, array gates, tester on TEST
xdet idet idet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cgate vgcs 0 2p
rtester rep 0 10meg

* drain loop step
* The drain reference follows VCG through a 36 ns filter, which would hide the loop from a step of
* VCG. An 8 ua step drawn from the reference at 8 us, with a 1 ns edge, moves it by about 17 mv at once.
istep 0 xcs.vref pwl(0 0 8u 0 8.001u -8u)

.control
set num_threads=1
save i(vam_iref) i(vam_idet) i(vam_vdd) i(vam_vddpa) v(vgcs) v(rep) v(xcs.drain) v(xcs.vref)
tran 0.1n 10u 0 0.1n
let iref_now = i(vam_iref)*1e6
let idet_now = i(vam_idet)*1e6
let idd_now = i(vam_vdd)*1e6
let iddpa_now = i(vam_vddpa)*1e6
* array current inferred from REP, 640 times the replica share over the 11.2 kohm sense string
let iarray_now = 640*v(rep)/11.2e3*1e3
meas tran iref_ua avg iref_now from=7u to=8u
meas tran idet_ua avg idet_now from=7u to=8u
meas tran idd_ua avg idd_now from=7u to=8u
meas tran iddpa_ua avg iddpa_now from=7u to=8u
meas tran vgcs_v avg v(vgcs) from=7u to=8u
meas tran rep_v avg v(rep) from=7u to=8u
meas tran iarray_rep_ma avg iarray_now from=7u to=8u
meas tran drain_v avg v(xcs.drain) from=7u to=8u
meas tran vref_v avg v(xcs.vref) from=7u to=8u

* drain loop step
meas tran drain_before avg v(xcs.drain) from=7.8u to=8u
meas tran drain_after avg v(xcs.drain) from=9.8u to=10u
meas tran drain_low min v(xcs.drain) from=8u to=10u
let drain_overshoot_pct = 100*(drain_after - drain_low)/(drain_before - drain_after)
echo "drain_overshoot_pct = $&drain_overshoot_pct"
.endc
.end
