* envelope detector on the output drains
.subckt env_det OUTP OUTN DET_EN IDET DET VDD VSS

* drain taps, about one quarter of the swing on each gate
XCTP OUTP gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCTN OUTN gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCDP gp VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCDN gn VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* gate bias, 50 kohm against 0.45 pF keeps the bias off the envelope
XRBP IDET gp VSS sky130_fd_pr__res_high_po w=0.35 l=56
XRBN IDET gn VSS sky130_fd_pr__res_high_po w=0.35 l=56

* source followers
XM1 VDD gp DET VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 VDD gn DET VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias stack on IDET: the followers sit at the same current density as XM3, so DET rests at x
XM3 IDET IDET x VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 x x VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* current sink, 1:1 with IDET
XM6 DET x VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* hold capacitor
XCH1 DET VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCH2 DET VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* disable: sink and bias off with DET_EN low
XMI1 en_b DET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 en_b DET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMOFF x en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends env_det
