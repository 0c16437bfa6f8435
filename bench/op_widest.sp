op_widest: operating point over the control range, widest ladder (0, 15)
.param vcv=0.9 code_low=0 code_high=15 vstart={vdd}
.include $ROOT/bench/op_points.spice
.end
