op_mid: operating point over the control range, mid-scale ladder (8, 8)
.param vcv=0.9 code_low=8 code_high=8 vstart={vdd}
.include $ROOT/bench/op_points.spice
.end
