* one half's cg devices at dc for the model, included by benches/model.py, which sets the bias
* (gate_bias, cg_bias, drain_bias) and sweeps vsource and vdrain. pa_array comes from $SIGNOFF_NETLIST.
* the cs devices stay at their bias, and vdrain carries the cg drain current alone.
* the charge runs also apply ac to vsource and vdrain in turn.
xcore gate_p gate_n drain out_n cg_p cg_n trap0 trap1 trap2 trap3 trap4 trap5 trap6 trap7 0 pa_array

vgate gate_p 0 dc {gate_bias}
vsource source 0 dc 0 ac 0
vcell0 source xcore.xcell0_mid 0
vcell1 source xcore.xcell1_mid 0
vcell2 source xcore.xcell2_mid 0
vcell3 source xcore.xcell3_mid 0
vdrain drain 0 dc 0 ac 0
vcg_p cg_p 0 dc {cg_bias}

* n half off
vgate_n gate_n 0 dc 0
vcg_n cg_n 0 dc {cg_bias}
vout_n out_n 0 dc {drain_bias}

* trap ports
rtrap0 trap0 0 1
rtrap1 trap1 0 1
rtrap2 trap2 0 1
rtrap3 trap3 0 1
rtrap4 trap4 0 1
rtrap5 trap5 0 1
rtrap6 trap6 0 1
rtrap7 trap7 0 1
