.subckt replica VDDPA VDD VSS VGCS VCG REP

* VDD is not used, since the replica turns off with VGCS

* one cell at 1/20
* A single 2 um finger ran 4.6% low at ss_cold and 3.6% high at ff against the 40-finger cs device in
* the kit's model, and two fingers halve that, so the replica carries 1/20 of a cell and not 1/40.
xmcs cs_drain VGCS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4/80 of the cs device
xmcg mirror VCG cs_drain VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=8 ad=6.24 as=7.8 pd=35.12 ps=43.9 $ 32/640 of the cg device

* mirror to the sense resistor
* The output sits about a volt below VDDPA and the diode one source-gate voltage below it, so the
* devices are 4 um long, which holds the 4:1 ratio within about 1% from 3.0 to 3.6 V.
xmpd mirror mirror VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=32 ad=31.2 as=33.15 pd=172.48 ps=183.26 $ diode, 350 ua
xmpo REP mirror VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=8 ad=7.8 as=9.75 pd=43.12 ps=53.9 $ quarter, 88 ua

* sense resistor
* The string's absolute value moves by up to 22% at the crossings, so the tester trims the law against
* it with a forced current before BIAS_EN (datasheet, tester procedure).
xrsense1 REP sense_mid VSS sky130_fd_pr__res_generic_nd w=1 l=52.3 $ 6.2 kohm
xrsense2 sense_mid VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20.68 $ 5.0 kohm, 11.2 kohm in all
.ends replica
