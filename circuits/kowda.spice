* kowda analog top
* Wire loads are estimates for the routes between blocks. The drawn core's own wiring capacitance
* comes from its extraction, but the extraction gives its cg rails and source paths no resistance,
* so rcgp, rcgn and rvss_core stay here.
.subckt kowda RFIN RFOUT VDDPA VDD VSS TGND VCG TEST REF_EN BIAS_EN DET_EN SEL_DET SEL_REP ADAPT

* rf pads
cpad_rfin RFIN VSS 80f
cpad_rfout RFOUT VSS 80f

* input balun, centre tap at the cs gate bias
xbalun_in RFIN vgcs inp_w inn_w VSS balun_in

* core input routes
rinp inp_w inp 0.3
cinp inp VSS 40f
rinn inn_w inn 0.3
cinn inn VSS 40f

* cs gates shorted with BIAS_EN low
xgate_short inp inn BIAS_EN VDD VSS gate_short

* core
xcore inp inn outp outn cgp cgn trap0 trap1 trap2 trap3 trap4 trap5 trap6 trap7 vss_core pa_array

* core ground
* The extraction gives the source straps and the VSS rail no resistance. 72 mohm puts the mean
* drop of 3 to 5 mV at rest (layout/core_routes.py) under every cs source, and leaves out the
* rail's differential degeneration.
rvss_core vss_core VSS 0.072

* core output routes
routp outp outp_w 0.2
coutp outp VSS 60f
routn outn outn_w 0.2
coutn outn VSS 60f

* output balun, centre tap on VDDPA
xbalun_out outp_w outn_w VDDPA RFOUT TGND balun_out

* cg rails, from the divider tap through the handback switch, or from the adaptive driver
* 37.3 squares of 25 um met5 from the VCG entry to the far cell, so every gate of a half is read at the far one,
* and 0.20 ohm a half from the rail through each cell's gate straps and risers
xcg_bias VDDPA VCG vcg_rest VSS cg_bias
xcg_track outp outn VCG vcg_rest vcg_sw vcg_rail ADAPT BIAS_EN VDD VDDPA VSS cg_track

* strap from the handback switch at the VCG pad to the rails' entry, 1 mm of 150 um met5
* Its inductance keeps the switch's 10 pF of junctions off the rails' common node near 4 GHz, where
* even 2 pF there took the Rollett K below 1.
lstrap vcg_sw strap_mid 0.62n
rstrap strap_mid vcg_rail 0.19
rcgp vcg_rail cgp 1.26
rcgn vcg_rail cgn 1.26

* trap down-bonds
xtrap trap0 trap1 trap2 trap3 trap4 trap5 trap6 trap7 TGND trap_l

* bias
xbias_ref VDD VSS REF_EN iref idet bias_ref
xcs_bias VDD VDDPA VSS BIAS_EN iref VCG vgcs cs_bias
xreplica VDDPA VDD VSS vgcs VCG rep replica

* test pin
xenv_det outp outn DET_EN idet det VDD VSS env_det
xtest_mux det rep SEL_DET SEL_REP TEST VDD VDDPA VSS test_mux
.ends kowda
