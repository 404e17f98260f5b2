kowda single-tone compression staircase at 1.85 GHz, fixed cg bias
.param adapt = 0
.include $ROOT/benches/compression.inc
.end
