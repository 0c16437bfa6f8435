op_narrowest: operating point over the control range, narrowest ladder (15, 0)
.param vcv=0.9 code_low=15 code_high=0 vstart={vdd}
.control
set points = ( 0 0.1 0.3 0.9 1.5 1.7 2.0 )
.endc
.include $ROOT/bench/op_points.spice
.end
