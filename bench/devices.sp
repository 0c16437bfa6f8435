sg13_hv device characterisation, W = 10 um, L = 0.5 um, |Vds| = 1 V

* SUPPLIES
Vsup vdd 0 {vdd}
Vdn dn 0 1
Vgn gn 0 0
Vdp vdd dp 1
Vgp vdd gp 0

* DEVICES UNDER TEST
XMn dn gn 0 0 sg13_hv_nmos w=10u l=0.5u ng=1
XMp dp gp vdd vdd sg13_hv_pmos w=10u l=0.5u ng=1

.control
set num_threads=1

* NMOS, gate swept from 0 with the drain held at 1 V
dc Vgn 0 2.5 1m
let id = -i(Vdn)
let gmid = deriv(id) / id
* threshold at a constant current of 0.1 uA times W/L, so 2 uA
meas dc vthn find v(gn) when id=2e-6
meas dc vgsn1 find v(gn) when id=1e-6
meas dc vgsn10 find v(gn) when id=1e-5
meas dc vgsn100 find v(gn) when id=1e-4
meas dc gmidn1 find gmid when id=1e-6
meas dc gmidn10 find gmid when id=1e-5
meas dc gmidn100 find gmid when id=1e-4

echo "vth_n = $&vthn"
echo "vgs_n_1u = $&vgsn1"
echo "vgs_n_10u = $&vgsn10"
echo "vgs_n_100u = $&vgsn100"
echo "gmid_n_1u = $&gmidn1"
echo "gmid_n_10u = $&gmidn10"
echo "gmid_n_100u = $&gmidn100"

* PMOS, source at vdd, source-gate voltage swept from 0
dc Vgp 0 2.5 1m
let id = -i(Vdp)
let vsg = v(vdd) - v(gp)
let gmid = deriv(id) / id
meas dc vthp find vsg when id=2e-6
meas dc vgsp1 find vsg when id=1e-6
meas dc vgsp10 find vsg when id=1e-5
meas dc vgsp100 find vsg when id=1e-4
meas dc gmidp1 find gmid when id=1e-6
meas dc gmidp10 find gmid when id=1e-5
meas dc gmidp100 find gmid when id=1e-4

echo "vth_p = $&vthp"
echo "vgs_p_1u = $&vgsp1"
echo "vgs_p_10u = $&vgsp10"
echo "vgs_p_100u = $&vgsp100"
echo "gmid_p_1u = $&gmidp1"
echo "gmid_p_10u = $&gmidp10"
echo "gmid_p_100u = $&gmidp100"
.endc
.end
