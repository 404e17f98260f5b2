* four fingers of one device, two look-alikes that must stay apart, and passives
.subckt core A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.2 as=0.3 ps=2.6 w=1 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.2 w=1 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.2 as=0.3 ps=2.6 w=1 l=0.15
X3 B G A VSS sky130_fd_pr__nfet_01v8
+ ad=0.3 pd=2.6 as=0.2 ps=2.2 w=1 l=0.15
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.2 as=0.3 ps=2.6 w=1 l=0.3
X5 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.2 as=0.3 ps=2.6 w=1 l=0.15
X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 A B VSS sky130_fd_pr__res_high_po_0p69 l=20
C0 A VSS 1.5e-15
C1 G B 2e-16
.ends core
