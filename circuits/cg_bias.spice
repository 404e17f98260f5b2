* cg gate divider
.subckt cg_bias VDDPA VCG VSS

* ten equal units of 1.65 kohm, 0.2 mA at 3.3 V
* the tap at 0.7 VDDPA lies inside the window set by cs saturation at 2.5 times the quiescent
* current at ss_cold (0.58 and up) and by the cs off state at ff_hot (0.75 and down).
XR1 VDDPA top1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR2 top1 top2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR3 top2 VCG VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR4 VCG bottom1 VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR5 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR6 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR7 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR8 bottom4 bottom5 VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR9 bottom5 bottom6 VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
XR10 bottom6 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=5.95
.ends cg_bias
