csbn: steering fractions of the TIA and CA networks against VC, narrowest ladder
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
save @n.xdut.xcore.xtia_core.xmn1.nsg13_hv_nmos[ids] @n.xdut.xcore.xtia_core.xmn2.nsg13_hv_nmos[ids] @n.xdut.xcore.xtia_core.xmn3.nsg13_hv_nmos[ids] @n.xdut.xcore.xtia_core.xmn4.nsg13_hv_nmos[ids] @n.xdut.xcore.xtia_core.xmn5.nsg13_hv_nmos[ids] @n.xdut.xcore.xca.xmna1.nsg13_hv_nmos[ids] @n.xdut.xcore.xca.xmna2.nsg13_hv_nmos[ids] @n.xdut.xcore.xca.xmna3.nsg13_hv_nmos[ids] @n.xdut.xcore.xca.xmna4.nsg13_hv_nmos[ids] @n.xdut.xcore.xca.xmnb1.nsg13_hv_nmos[ids] @n.xdut.xcore.xca.xmnb2.nsg13_hv_nmos[ids] @n.xdut.xcore.xca.xmnb3.nsg13_hv_nmos[ids] @n.xdut.xcore.xca.xmnb4.nsg13_hv_nmos[ids] v(vc)
dc vcontrol 0.1 1.7 0.02
let tia1 = @n.xdut.xcore.xtia_core.xmn1.nsg13_hv_nmos[ids]
let tia2 = @n.xdut.xcore.xtia_core.xmn2.nsg13_hv_nmos[ids]
let tia3 = @n.xdut.xcore.xtia_core.xmn3.nsg13_hv_nmos[ids]
let tia4 = @n.xdut.xcore.xtia_core.xmn4.nsg13_hv_nmos[ids]
let tia5 = @n.xdut.xcore.xtia_core.xmn5.nsg13_hv_nmos[ids]
let caa1 = @n.xdut.xcore.xca.xmna1.nsg13_hv_nmos[ids]
let cab1 = @n.xdut.xcore.xca.xmnb1.nsg13_hv_nmos[ids]
let caa2 = @n.xdut.xcore.xca.xmna2.nsg13_hv_nmos[ids]
let cab2 = @n.xdut.xcore.xca.xmnb2.nsg13_hv_nmos[ids]
let caa3 = @n.xdut.xcore.xca.xmna3.nsg13_hv_nmos[ids]
let cab3 = @n.xdut.xcore.xca.xmnb3.nsg13_hv_nmos[ids]
let caa4 = @n.xdut.xcore.xca.xmna4.nsg13_hv_nmos[ids]
let cab4 = @n.xdut.xcore.xca.xmnb4.nsg13_hv_nmos[ids]
let vcontrol_v = v(vc)
wrdata csbn_sweep vcontrol_v tia1 tia2 tia3 tia4 tia5 caa1 cab1 caa2 cab2 caa3 cab3 caa4 cab4
.endc
.end
