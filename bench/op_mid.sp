op_mid: operating point over the control range, mid-scale ladder (8, 8)
.param vcv=0.9 code_low=8 code_high=8 vstart={vdd}
.control
set points = ( 0 0.1 0.3 0.9 1.5 1.7 2.0 )
.endc
.include $ROOT/bench/op_points.spice
.end
