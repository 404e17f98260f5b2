.subckt cs_bias VDD VSS BIAS_EN IREF VGCS

* enable inverter
xmpi bias_off BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmni bias_off BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* The switches sit in the sources, so the IREF node floats up when off and the reference stops sourcing.
xmna IREF IREF source_a VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ input diode
xmnas source_a BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, same density as xmnbs
xmnb pgate IREF source_b VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of xmna
xmnbs source_b BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch

* scale up sixteen times
xmpa pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ diode
xmpb vgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ 180 ua into the replica
xmpu pgate BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off switch

* CS replica, 1/40 of a cell
* The array must use 2 um fingers as well, because nfet_01v8 ratios between 2 um and 5 um fingers
* drift by up to 22% over process and temperature.
* The drain resistor drops 0.1 V, so the replica drain sits near the array's 0.9 V and not at its own gate.
xmrep drain vgate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/80 of the cs device
xrdrop vgate drain VSS sky130_fd_pr__res_high_po w=1.41 l=1.3 $ drain drop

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
