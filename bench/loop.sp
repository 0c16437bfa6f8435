loop: Tian double injection in every feedback loop of the channel, narrowest ladder
.param vcv=0.9 code_low=15 code_high=0 vstart={vdd}
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/tgc_core.spice

* PROBES
* Each loop wire of tgc_core is broken here. a is the driving side, where the
* feedback returns, and b the sensing side. vprobe sets v(a) - v(b) and
* iprobe injects into a.
vwire_in in a_tia 0
vprobe_tia a_tia b_tia dc 0 ac 0
iprobe_tia 0 a_tia dc 0 ac 0
vprobe_cm a_cm b_cm dc 0 ac 0
iprobe_cm 0 a_cm dc 0 ac 0
vprobe_ca a_ca b_ca dc 0 ac 0
iprobe_ca 0 a_ca dc 0 ac 0
vprobe_fn a_fn b_fn dc 0 ac 0
iprobe_fn 0 a_fn dc 0 ac 0
vprobe_fp a_fp b_fp dc 0 ac 0
iprobe_fp 0 a_fp dc 0 ac 0
vprobe_rl a_rl b_rl dc 0 ac 0
iprobe_rl 0 a_rl dc 0 ac 0
vprobe_lo a_lo b_lo dc 0 ac 0
iprobe_lo 0 a_lo dc 0 ac 0
vprobe_hi a_hi b_hi dc 0 ac 0
iprobe_hi 0 a_hi dc 0 ac 0

Xdut vdd 0 in b_tia out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3
+ a_cm b_cm a_ca b_ca a_fn b_fn a_fp b_fp a_rl b_rl a_lo b_lo a_hi b_hi tgc_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
foreach point 0.1 0.9 1.7
  alter vcontrol dc = $point
  foreach wire tia cm ca fn fp rl lo hi
    alter vprobe_$wire ac = 1
    ac dec 20 1e3 1e9
    let vx = v(a_$wire)
    let ix = i(vprobe_$wire)
    wrdata loop_v_{$wire}_{$point} vx ix
    alter vprobe_$wire ac = 0
    alter iprobe_$wire ac = 1
    ac dec 20 1e3 1e9
    let vx = v(a_$wire)
    let ix = i(vprobe_$wire)
    wrdata loop_i_{$wire}_{$point} vx ix
    alter iprobe_$wire ac = 0
  end
end
.endc
.end
