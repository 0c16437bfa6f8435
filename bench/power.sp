power: supply power from an idle transient at three control voltages
.param vcv=0.9 code_low=15 code_high=0 vstart={vdd}
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/tgc_core.spice
.include $ROOT/netlist/tgc_afe.spice
Xdut vdd 0 in out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3 tgc_afe
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
foreach point 0.1 0.9 1.7
  alter @vcontrol[pwl] = [ 0 $point 1 $point ]
  tran 2n 3u
  let isupply = -i(vsupply)
  wrdata power_$point isupply
end
.endc
.end
