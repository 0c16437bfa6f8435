noise: input-referred current noise at most gain, narrowest ladder
.param vcv=1.7 code_low=15 code_high=0 vstart={vdd}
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
noise v(out) iin lin 3 9.9e6 10.1e6 1
setplot noise1
let in_density = inoise_spectrum
wrdata noise_total in_density onoise_spectrum
set filetype=ascii
write noise_devices.raw
.endc
.end
