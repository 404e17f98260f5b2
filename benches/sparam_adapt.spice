kowda two-port s-parameters, enabled and biased, adaptive cg bias
.param adapt = 1
.include $ROOT/benches/sparam.inc
.end
