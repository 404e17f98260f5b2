* a finger whose parameter list was cut short
.subckt core A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.2 as=0.3 ps=2.6 w=1 l
.ends core
