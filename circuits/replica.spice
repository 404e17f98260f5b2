.subckt replica VDDPA VDD VSS VGCS VCG REP

* VDD is not used, since the replica turns off with VGCS

* one cell at 1/40
xmcs cs_drain VGCS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/80 of the cs device
xmcg mirror VCG cs_drain VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=4 ad=3.12 as=4.68 pd=17.56 ps=26.34 $ 16/640 of the cg device

* mirror to the sense resistor
xmpd mirror mirror VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=3.9 as=5.85 pd=21.56 ps=32.34 $ diode, 185 ua
xmpo REP mirror VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2 ad=1.95 as=3.9 pd=10.78 ps=21.56 $ half, 92 ua

* sense resistor
* The sense string is 55% n+ diffusion and 45% res_high_po. Their spreads at the slow-cold and fast-hot
* corners run in opposite directions and cancel the replica's own ratio drift there.
xrsense1 REP sense_mid VSS sky130_fd_pr__res_generic_nd w=1 l=52.3 $ 6.2 kohm
xrsense2 sense_mid VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20.68 $ 5.0 kohm, 11.2 kohm in all
.ends replica
