ac: transimpedance and bandwidth of the whole channel, narrowest ladder
.param vcv=0.9 code_low=15 code_high=0 vstart={vdd}
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/tgc_core.spice
.include $ROOT/netlist/tgc_afe.spice
iin 0 in dc 0 ac 1
Xdut vdd 0 in out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3 tgc_afe
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
foreach point 0.1 0.2 0.3 0.9 1.5 1.6 1.7
  alter vcontrol dc = $point
  ac dec 40 1e5 3e8
  let z = v(out)
  wrdata ac_$point z
end
.endc
.end
