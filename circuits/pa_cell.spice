* kowda power unit cell
.subckt pa_cell IN OUT CG TRAP MID VSS

* cascode
XM1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ 7 mA at about 0.5 V overdrive
XM2 OUT CG mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=640 l=0.5 nf=128 ad=124.8 as=126.75 pd=689.92 ps=700.7 $ eight times the cs width, low cs drain impedance at the envelope

* cs drain bleed
* with the cs off, the cg source floats up to a subthreshold vgs below VCG (2.1 V at ff_hot).
* the bleed keeps the cg conducting, so the cs drain stays under its 1.8 V rating.
XR2 mid VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.35 $ 20 kohm, 50 uA at tt

* rc feedback
XR1 OUT fb VSS sky130_fd_pr__res_high_po w=1.41 l=11.81 $ 3 kohm, sets the gain near 16 dB and the input resistance
XC1 fb IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF dc block

* second-harmonic trap
XC2 CG TRAP sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45 $ two units of 1.1 pF, series resonance near 3.4 GHz with the down-bond
XC3 CG TRAP sky130_fd_pr__cap_mim_m3_1 w=23.45 l=23.45

* cg gate snubber
* above its resonance the trap is inductive, and with the shared cs source bond the even mode oscillated near 6 GHz.
XR3 CG snub VSS sky130_fd_pr__res_high_po w=5.73 l=1 $ 130 ohm
XC4 snub VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, keeps the snubber out of the envelope band
.ends pa_cell
