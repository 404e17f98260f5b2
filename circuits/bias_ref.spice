.subckt bias_ref VDD VSS REF_EN IREF IDET

* enable inverter
xmpi ref_off REF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
xmni ref_off REF_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* beta multiplier core
xmn1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion at 22 ua
xmn2 pbias nbias degen VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 $ eight times xmn1
xmp1 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide, vsg reaches 1.2 v at ss_cold
xmp2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches xmp1

* The degeneration is n+ diffusion, whose +1.4e-3/K offsets most of the PTAT rise of a weak-inversion core.
* res_high_po is only +0.5e-3/K in this PDK and would leave twice the drift.
xrdeg degen VSS VSS sky130_fd_pr__res_generic_nd w=1 l=32.2 $ sets the core current

* start-up
* A half copy of the core current holds kick high against a weak sink. With the core dead the
* sink pulls kick low and xmpst feeds nbias until the copy takes over.
xmpk kick pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half copy
xmnk kick REF_EN sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink switch
* Two l=8 devices stand in for one l=16, because nfet_01v8 at w=0.42 l=20 loses the ss_cold operating point.
xmnkl1 sink VDD sink_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak sink
xmnkl2 sink_mid VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak sink
xmpko kick REF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds kick high when off
xmpst nbias kick VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick current

* off state
xmpd pbias REF_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xmnd nbias ref_off VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* outputs
xmp3 IREF pbias VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ one to one, 22 ua
xmp4 IDET pbias VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ half, 11 ua
.ends bias_ref
