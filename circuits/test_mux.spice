* test pin mux
* DET and REP sit mid-rail, where a 1.8 V transmission gate at 1.62 V has a dead zone, so each path is
* one thick-oxide nfet whose gate is shifted up to VDDPA.
.subckt test_mux DET REP SEL_DET SEL_REP TEST VDD VDDPA VSS

* det select, level shifted
XMI1 det_b SEL_DET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 det_b SEL_DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMD1 det_hb SEL_DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.56 as=1.56 pd=8.78 ps=8.78 $ overpowers the long pfet at 1.62 V
XMD2 det_h det_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.56 as=1.56 pd=8.78 ps=8.78
XMD3 det_hb det_h VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78
XMD4 det_h det_hb VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78

* rep select, level shifted
XMI3 rep_b SEL_REP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 rep_b SEL_REP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMR1 rep_hb SEL_REP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.56 as=1.56 pd=8.78 ps=8.78
XMR2 rep_h rep_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.56 as=1.56 pd=8.78 ps=8.78
XMR3 rep_hb rep_h VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78
XMR4 rep_h rep_hb VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.39 as=0.39 pd=2.78 ps=2.78

* pass devices, gate at VDDPA when selected
XMPD DET det_h TEST VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=3.9 as=5.85 pd=21.56 ps=32.34
* The replica trim forces 90 uA through XMPR into the sense string, so XMPR is four times XMPD to keep its
* drop under 0.6% of the reading.
XMPR REP rep_h TEST VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=16 ad=15.6 as=17.55 pd=86.24 ps=97.02
.ends test_mux
