startup: supply ramped from 0 with no initial solution, mid control voltage
.param vcv=0.9 code_low=15 code_high=0 vstart=0
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/tgc_core.spice
.include $ROOT/netlist/tgc_afe.spice
Xdut vdd 0 in out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3 tgc_afe
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
op
let out_op = v(out)
let b1_op = v(xdut.xcore.b1)
let b2_op = v(xdut.xcore.b2)
let b3_op = v(xdut.xcore.b3)
let b4_op = v(xdut.xcore.b4)
let b5_op = v(xdut.xcore.b5)
wrdata startup_op out_op b1_op b2_op b3_op b4_op b5_op
tran 10n 100u uic
let isupply = -i(vsupply)
wrdata startup_tran v(vdd) v(out) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4) v(xdut.xcore.b5) isupply
.endc
.end
