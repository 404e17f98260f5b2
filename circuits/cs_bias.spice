.subckt cs_bias VDD VDDPA VSS BIAS_EN IREF VCG VGCS

* enable inverter
xmpi bias_off BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmni bias_off BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* nfet mirrors from IREF
* The switches sit in the sources, so the IREF node floats up when off and the reference stops sourcing.
xmna IREF IREF source_a VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ input diode
xmnas source_a BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, same density as the others
xmnb pgate IREF source_b VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ twice xmna, 44 ua
xmnbs source_b BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
xmnt tail IREF source_t VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ amplifier tail, 44 ua
xmnts source_t BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
xmnc casc IREF source_c VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cascode bias, 22 ua
xmncs source_c BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xmns vref IREF source_s VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ follower sink, 44 ua
xmnss source_s BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch
xmnu feed IREF source_u VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ feeds the vddpa mirror, 22 ua
xmnus source_u BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch

* pfet mirror
xmpa pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ diode
xmpb drain pgate VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=1 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 $ 8 times, 350 ua into the replica
xmpf1 fold_a pgate VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 66 ua
xmpf2 fold_b pgate VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmpu pgate BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch

* CS replica, 1/20 of a cell
* A single 2 um finger carried 10% less current per micron than the 80 um cs device at the same bias
* in the kit's model. Two 2 um fingers follow it at tt and are within about 2% at ss and ff.
xmrep drain vgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4/80 of the cs device

* drain reference
* The array's CS drains sit one CG gate-source voltage below VCG. A CG finger at the cell's current
* density follows the VCG tap, with its drain near VDDPA as in the array.
xrcf VCG vcg_f VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ 20 kohm
xccf vcg_f VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, keeps the rail's rf off the follower
xmf top vcg_f vref VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.95 as=1.95 pd=10.78 ps=10.78 $ one cg finger, 55 ua
* The follower's drain is fed from a vddpa mirror of IREF at twice its sink. With IREF or BIAS_EN
* low that mirror starves the follower and the bleed holds vref near VSS, where an unfed follower
* would float up towards VCG onto the amplifier's thin gates.
xmnuc top_feed VDD feed VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.95 as=1.95 pd=10.78 ps=10.78 $ keeps vddpa off xmnu
xmpud top_feed top_feed VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.95 as=1.95 pd=10.78 ps=10.78 $ diode
xmput top top_feed VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=3.9 as=5.85 pd=21.56 ps=32.34 $ 88 ua, in triode
xrb vref VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ 100 kohm bleed

* drain amplifier, folded cascode
* The inputs sit up to 1.4 v with VDD at 1.62 v, so the pair is nfet and folds into pfet cascodes.
* The loop drives the replica gate, since the drain sits above the gate at tt and ff_hot and below
* it at ss_cold.
xmi1 fold_a drain tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmi2 fold_b vref tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xrc VDD casc_top VSS sky130_fd_pr__res_high_po w=0.69 l=30 $ 15 kohm, holds the fold nodes about 0.3 v below VDD
xmpcb casc casc casc_top VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cascode bias diode
xmpc1 amp_a casc fold_a VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 44 ua
xmpc2 vgate casc fold_b VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn1 amp_a amp_a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 vgate amp_a VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The compensation spans the replica from drain to gate, so that vgate carries no large capacitor
* to slew after BIAS_EN and VGCS settles sooner.
xccomp drain vgate sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45 $ 1.1 pf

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
