.subckt cs_bias VDD VSS BIAS_EN IREF VGCS

* enable inverter
xmpi bias_off BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmni bias_off BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* The switches sit in the sources, so the IREF node floats up when off and the reference stops sourcing.
xmna IREF IREF source_a VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ input diode
xmnas source_a BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, same density as xmnbs
xmnb pgate IREF source_b VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ twice xmna, 44 ua
xmnbs source_b BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
xmnr vref IREF source_r VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference sink, 11 ua
xmnrs source_r BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

* pfet mirror
xmpa pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ diode
xmpb drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=640 l=1 nf=128 ad=92.8 as=94.25 pd=677.2 ps=687.8 $ 16 times, 700 ua into the replica
xmpt tail pgate VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ amplifier tail, 176 ua
xmpu pgate BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch

* CS replica, 1/10 of a cell
* a single 2 um finger carried 10% less current per micron than the 80 um cs device at the same bias
* in the kit's model, while four 2 um fingers follow it, so the replica is drawn that way.
xmrep drain vgate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 8/80 of the cs device

* drain reference
* The array's CS drains sit at VCG less a CG gate-source voltage, 0.84 V at ss_cold to 1.37 V at
* ff_hot. One lvt pfet diode below VDD follows that spread with the supply and the threshold.
xmpr vref vref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.1 v at tt

* drain amplifier
* The loop holds the replica drain at vref and drives the replica gate, since the drain must sit
* above the gate at tt and ff_hot and below it at ss_cold.
xmp1 amp_a drain tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmp2 vgate vref tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn1 amp_a amp_a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vgate amp_a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccomp1 vgate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ three units, 5.4 pf, hold the drain overshoot in bias_op under 11%
xccomp2 vgate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xccomp3 vgate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output filter
xrfilt vgate VGCS VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, 0.1 us with the array gates
xcfilt1 VGCS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ five units, 9 pf
xcfilt2 VGCS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt3 VGCS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt4 VGCS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilt5 VGCS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* off state
xmnx vgate bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmnv VGCS bias_off VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges the filter
.ends cs_bias
