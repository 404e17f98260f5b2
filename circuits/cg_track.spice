* adaptive cg bias
* The switch sits at the VCG pad and the driver at the rails' entry, joined by the strap in kowda.
.subckt cg_track OUTP OUTN VCG VREST SW RAIL ADAPT BIAS_EN VDD VDDPA VSS

* mode decode, on only with ADAPT and BIAS_EN both high
xmna1 on_b ADAPT mid_and VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna2 mid_and BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa1 on_b ADAPT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpa2 on_b BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpi on on_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni on on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shift to VDDPA
xmls1 hv_b on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.56 as=1.56 pd=8.78 ps=8.78
xmls2 hv on_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.56 as=1.56 pd=8.78 ps=8.78
xmls3 hv_b hv VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78
xmls4 hv hv_b VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78

* keepers
* A few uA on each side tip the latch to handback when VDD is lost or not yet up, where both of its
* pull-downs are off and it would hold the mode on.
xmls5 hv VDDPA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78
xmls6 hv_b VSS VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78

* switch gate driver
xmsg1 sw_gate hv VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=11.7 as=15.6 pd=62.34 ps=83.12 $ 40 pF of gate in about 10 ns
xmsg2 sw_gate hv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=7.8 as=7.8 pd=41.56 ps=41.56

* handback switch
* Closed whenever the mode or the bias is off, so the fixed mode and the cs-off state see the divider and
* the off-chip 220 nF. A native device passes the 2 V rails with its gate at VDDPA.
xsw VCG sw_gate SW VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=19.5 as=23.4 pd=103.9 ps=124.7 m=160 $ 16 mm, 0.56 ohm at tt, the fixed mode's envelope impedance stays under 8 ohm

* bias
xmbe bias_top hv_b VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.56 as=1.56 pd=8.78 ps=8.78
XRB bias_top nbias VSS sky130_fd_pr__res_high_po w=0.69 l=96 $ 44 kohm, 54 uA at tt
xmb0 nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.95 as=1.95 pd=10.78 ps=10.78
xmboff nbias on_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78
xmbkeep nbias hv_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78

* error amplifier, rails against the rest tap
* The first stage sets the loop's bandwidth against the follower's gate, which the loop holds still
* in an impedance test, so its 2 mA buys the rails' envelope impedance near 100 MHz.
xmt tail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=39 as=42.9 pd=207.8 ps=228.6 $ 2.2 mA
xmi1 amp fb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=39 as=42.9 pd=207.8 ps=228.6
xmi2 ld VREST tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=39 as=42.9 pd=207.8 ps=228.6
xml1 amp ld amp_top VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=19.5 as=23.4 pd=103.9 ps=124.7
xml2 ld ld amp_top VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=19.5 as=23.4 pd=103.9 ps=124.7

* off state
* The load's own supply opens, and amp is held at VREST, under the rails, which keeps the follower off.
* A pull-down to VSS would leave the pair's devices fully on with no drop, where the kit gives a
* thick-oxide nfet nan thermal noise in .noise, and VDDPA would leak through the load and the pair.
xmas amp_top hv_b VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=19.5 as=23.4 pd=103.9 ps=124.7
xmapark amp hv VREST VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.78 as=0.78 pd=4.78 ps=4.78

* output stage
xmfo VDDPA amp RAIL VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=19.5 as=23.4 pd=103.9 ps=124.7 m=20 $ 2 mm native follower, near 0.1 S at 8 mA against the rails' 34 pF
xmon RAIL nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=19.5 as=23.4 pd=103.9 ps=124.7 m=8 $ 8 mA class a sink

* rail snubber
* The driver's inductive output resonates with the cg gates near 300 MHz. 15 ohm and 100 pF damp it.
XRSNUB RAIL snub VSS sky130_fd_pr__res_high_po w=5.73 l=0.27 m=6
XCSNUB snub VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* feedback
XRF RAIL fb VSS sky130_fd_pr__res_high_po w=5.73 l=16 $ 1 kohm, its pole with the pair's gates lies near 400 MHz

* envelope taps, about a sixth of the drain swing and 16 fF on each drain
XCTP OUTP sp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCTN OUTN sn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCDP sp VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCDN sn VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRSP vrb sp VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRSN vrb sn VSS sky130_fd_pr__res_high_po w=0.35 l=56

* rectifier pair and its rest replica, 25 uA a device at rest
xmrb_ld vrb_top hv_b VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.56 as=1.56 pd=8.78 ps=8.78
XRRB vrb_top vrb VSS sky130_fd_pr__res_high_po w=0.69 l=180
xmrd vrb vrb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56
xmr1 rect sp rsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56
xmr2 rect sn rsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56
xmr0 rest vrb rsrc0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56 m=2

* clamp
* The pair's tail saturates near 170 uA, and its drop degenerates the pair as the current grows, so the
* rails rise at most about 0.3 V above rest, under the divider's tap, however hard the drive.
xmrt rsrc nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=3.12 as=6.24 pd=16.78 ps=33.56
xmrt0 rsrc0 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=3.12 as=6.24 pd=16.78 ps=33.56

* law: four times the rectified current out of fb, four times its rest value back in
xmpa rect rect VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56
xmpa2 sub rect VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56 m=4
xmnb sub sub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56 m=4
xmnb2 fb sub VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56 m=4
xmpb rest rest VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56
xmpb2 fb rest VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56 m=4
.ends cg_track
