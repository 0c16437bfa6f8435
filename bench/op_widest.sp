op_widest: operating point over the control range, widest ladder (0, 15)
.param vcv=0.9 code_low=0 code_high=15 vstart={vdd}
.control
set points = ( 0 0.1 0.3 0.9 1.5 1.7 2.0 )
.endc
.include $ROOT/bench/op_points.spice
.end
