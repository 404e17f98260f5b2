kowda system bench: kowda_ctrl from reset and enable, then a cw tone from READY, fixed cg bias
.param mode = 0
.include $ROOT/benches/system.inc
.end
