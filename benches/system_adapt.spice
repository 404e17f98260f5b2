kowda system bench: kowda_ctrl from reset and enable with MODE high, then a cw tone from READY
.param mode = 1
.include $ROOT/benches/system.inc
.end
