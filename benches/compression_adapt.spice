kowda single-tone compression staircase at 1.85 GHz, adaptive cg bias
.param adapt = 1
.include $ROOT/benches/compression.inc
.end
