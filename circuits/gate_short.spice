* cs gate short for the off state
.subckt gate_short INP INN BIAS_EN VDD VSS

* enable inverter
xmpi short_on BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni short_on BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch across the cs gates
* two mirrored halves give INP and INN equal junctions.
xms1 INP short_on INN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xms2 INN short_on INP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.ends gate_short
