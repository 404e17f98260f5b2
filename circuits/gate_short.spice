* cs gate short for the off state
* With BIAS_EN low, cs_bias pulls VGCS to VSS, and an input still applied swung the cs gates about
* 0.7 V below VSS under drains that the cg holds at up to 1.7 V. The switch closes across the gates.
.subckt gate_short INP INN BIAS_EN VDD VSS

* enable inverter
xmpi short_on BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only
xmni short_on BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic only

* switch across the cs gates
* Across the pair rather than to VSS, it takes a quarter of the width for the same differential
* resistance and leaves VGCS alone. Two mirrored halves give INP and INN equal junctions.
xms1 INP short_on INN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 120 um in all, 0.07 V of gate swing left at ff_hot, 61 fF on each gate when open
xms2 INN short_on INP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.ends gate_short
