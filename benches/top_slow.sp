* top_slow bench: the whole circuit (trng_top) in the slow range, RANGE = 0, OUT into 2 pF
.param range_v = 0
.include $ROOT/benches/top_body.inc
.end
