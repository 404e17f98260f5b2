* cg gate divider
.subckt cg_bias VDDPA VCG VREST VSS

* twenty equal units of 760 ohm, 0.22 mA at 3.3 V, which keeps the tap's thevenin resistance near 3.5 kohm
* the tap at 0.65 VDDPA keeps the cs drain peak 0.1 V inside its 1.8 V rating at ff_hot, and lies inside
* the window set by cs saturation at ss_cold (0.585 and up) and by the cs off state at ff_hot (0.755 and down).
* VREST, two units lower at 0.55 VDDPA, is the rails' rest level in the adaptive mode.
XR1 VDDPA top1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR2 top1 top2 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR3 top2 top3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR4 top3 top4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR5 top4 top5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR6 top5 top6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR7 top6 VCG VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR8 VCG bottom1 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR9 bottom1 VREST VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR10 VREST bottom3 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR11 bottom3 bottom4 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR12 bottom4 bottom5 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR13 bottom5 bottom6 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR14 bottom6 bottom7 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR15 bottom7 bottom8 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR16 bottom8 bottom9 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR17 bottom9 bottom10 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR18 bottom10 bottom11 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR19 bottom11 bottom12 VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
XR20 bottom12 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.1
.ends cg_bias
