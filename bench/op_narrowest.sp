op_narrowest: operating point over the control range, narrowest ladder (15, 0)
.param vcv=0.9 code_low=15 code_high=0 vstart={vdd}
.include $ROOT/bench/op_points.spice
.end
