* kowda chip top: the analog top with kowda_ctrl driving its enables on-chip
* kowda_ctrl runs in Icarus through d_cosim. Its .model card (kowda_ctrl, kind d_cosim) is left to
* the bench, since the compiled image's path is the work tree's.
.subckt kowda_top RFIN RFOUT VDDPA VDD VSS TGND VCG TEST CLK RST_N EN TSEL1 TSEL0 MODE READY

* input buffers at VDD/2
ain [CLK RST_N EN TSEL1 TSEL0 MODE] [clk_d rst_n_d en_d tsel1_d tsel0_d mode_d] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* one input and one output vector, in the module's port order (TSEL[1] first)
actrl [clk_d rst_n_d en_d tsel1_d tsel0_d mode_d] [ref_en_d bias_en_d det_en_d sel_det_d sel_rep_d ready_d adapt_d] kowda_ctrl

* output flops onto the enable nets
* Edges are those of sky130_fd_sc_hd__dfrtp_1 into about 0.1 pF of gates and route (hd Liberty at
* tt, 1.8 V): 0.86 ns rising and 0.47 ns falling from 20% to 80%, here stretched to full-swing ramps.
* With the 0.3 ns delay of the kowda_ctrl card, clock to half swing is 1.0 ns rising and 0.7 ns
* falling, against the Liberty's 0.89 and 0.70 ns.
aout [ref_en_d bias_en_d det_en_d sel_det_d sel_rep_d ready_d adapt_d] [ref_en bias_en det_en sel_det sel_rep ready_q adapt] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1.4n t_fall=0.8n

* READY pad driver
rready ready_q READY 50

xanalog RFIN RFOUT VDDPA VDD VSS TGND VCG TEST ref_en bias_en det_en sel_det sel_rep adapt kowda
.ends kowda_top
