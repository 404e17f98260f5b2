kowda one pa_cell, cg divider window

* drain at VDDPA as through the output balun, trap pad grounded for dc
vpa vddpa 0 {vddpa}
xcg_bias vddpa vcg vcg_rest 0 cg_bias
vsense vddpa drain 0
xcell vgcs drain vcg 0 mid 0 pa_cell
vgcs vgcs 0 0

.control
set num_threads=1

* cs off, as with BIAS_EN low
op
let vcg_v = v(vcg)
let vd_cs_off_v = v(mid)
let i_off_ua = i(vsense)*1e6
echo "vcg_v = $&vcg_v"
echo "vd_cs_off_v = $&vd_cs_off_v"
echo "i_off_ua = $&i_off_ua"

* quiescent 7 mA and 2.5 times that
dc vgcs 0.6 1.6 0.002
let id = i(vsense)
let vd = v(mid)
meas dc vgcs_q_v when id=7m
meas dc vd_cs_q_v find vd when id=7m
meas dc vgcs_sat_v when id=17.5m
meas dc vd_cs_sat_v find vd when id=17.5m
set vgcs_sat = "$&vgcs_sat_v"
set vd_sat = "$&vd_cs_sat_v"

* cs saturation voltage at the 2.5 times point
alter vgcs dc = $vgcs_sat
op
let vdsat_cs_v = @m.xcell.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_margin_v = $vd_sat - vdsat_cs_v
echo "vdsat_cs_v = $&vdsat_cs_v"
echo "sat_margin_v = $&sat_margin_v"
.endc
.end
