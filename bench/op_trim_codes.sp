op_trim_codes: operating point at the codes and control level that starved the idle gate lines at ss_cold
.param vcv=0.75 code_low=1 code_high=3 vstart={vdd}
.control
set points = ( 0.75 )
.endc
.include $ROOT/bench/op_points.spice
.end
