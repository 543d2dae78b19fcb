* top bench: the whole circuit (trng_top) in the fast range, RANGE = 1, OUT into 2 pF
.param range_v = {vdd}
.include $ROOT/benches/top_body.inc
.end
