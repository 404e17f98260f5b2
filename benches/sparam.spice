kowda two-port s-parameters, enabled and biased, fixed cg bias
.param adapt = 0
.include $ROOT/benches/sparam.inc
.end
