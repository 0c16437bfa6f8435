.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/tgc_core.spice
.include $ROOT/netlist/tgc_afe.spice
Xdut vdd 0 in out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3 tgc_afe

* STEERING REPLICAS
* The extracted core renumbers its devices, so each branch's pair of steering
* devices is copied here at the schematic's size, driven through ideal buffers
* with the terminal voltages of the original. The copies load nothing, and
* their Vdsat and current are those of the devices in the core.
.subckt steer_replica b gn gp dn dp vdd
Eb bx 0 b 0 1
Egn gnx 0 gn 0 1
Egp gpx 0 gp 0 1
Edn dnx 0 dn 0 1
Edp dpx 0 dp 0 1
Xmn bx gnx dnx 0 sg13_hv_nmos w=40u l=1u ng=4
Xmp bx gpx dpx vdd sg13_hv_pmos w=80u l=1u ng=8
.ends steer_replica
Xsteer1 xdut.xcore.b1 xdut.xcore.vcn1 xdut.xcore.vcp1 xdut.xcore.xtia_core.dn xdut.xcore.xtia_core.dp vdd steer_replica
Xsteer2 xdut.xcore.b2 xdut.xcore.vcn2 xdut.xcore.vcp2 xdut.xcore.xtia_core.dn xdut.xcore.xtia_core.dp vdd steer_replica
Xsteer3 xdut.xcore.b3 xdut.xcore.vcn3 xdut.xcore.vcp3 xdut.xcore.xtia_core.dn xdut.xcore.xtia_core.dp vdd steer_replica
Xsteer4 xdut.xcore.b4 xdut.xcore.vcn4 xdut.xcore.vcp4 xdut.xcore.xtia_core.dn xdut.xcore.xtia_core.dp vdd steer_replica
Xsteer5 xdut.xcore.b5 xdut.xcore.vcn5 xdut.xcore.vcp5 xdut.xcore.xtia_core.dn xdut.xcore.xtia_core.dp vdd steer_replica
.control
set num_threads=1
option method=gear reltol=1e-4

* Every point starts from a fresh circuit, so no point is seeded by the one before.
foreach point $points
  alterparam vcv=$point
  reset
  echo "op point $point"
  op
  rusage totiter
  let tag = 10 * $point
  set tag = "$&tag"
  let b1 = v(xdut.xcore.b1)
  let b2 = v(xdut.xcore.b2)
  let b3 = v(xdut.xcore.b3)
  let b4 = v(xdut.xcore.b4)
  let b5 = v(xdut.xcore.b5)
  let outv = v(out)
  let caout = v(xdut.xcore.ca_out)
  let dn = v(xdut.xcore.xtia_core.dn)
  let dp = v(xdut.xcore.xtia_core.dp)
  echo "branch1_$tag = $&b1"
  echo "branch2_$tag = $&b2"
  echo "branch3_$tag = $&b3"
  echo "branch4_$tag = $&b4"
  echo "branch5_$tag = $&b5"
  echo "out_$tag = $&outv"
  echo "ca_out_$tag = $&caout"
  let m = b1 - dn - abs(@n.xsteer1.xmn.nsg13_hv_nmos[vdss])
  echo "margin_steer_n1_$tag = $&m"
  let m = dp - b1 - abs(@n.xsteer1.xmp.nsg13_hv_pmos[vdss])
  echo "margin_steer_p1_$tag = $&m"
  let m = 1e6 * abs(@n.xsteer1.xmn.nsg13_hv_nmos[ids])
  echo "steer_ua1_$tag = $&m"
  let m = b2 - dn - abs(@n.xsteer2.xmn.nsg13_hv_nmos[vdss])
  echo "margin_steer_n2_$tag = $&m"
  let m = dp - b2 - abs(@n.xsteer2.xmp.nsg13_hv_pmos[vdss])
  echo "margin_steer_p2_$tag = $&m"
  let m = 1e6 * abs(@n.xsteer2.xmn.nsg13_hv_nmos[ids])
  echo "steer_ua2_$tag = $&m"
  let m = b3 - dn - abs(@n.xsteer3.xmn.nsg13_hv_nmos[vdss])
  echo "margin_steer_n3_$tag = $&m"
  let m = dp - b3 - abs(@n.xsteer3.xmp.nsg13_hv_pmos[vdss])
  echo "margin_steer_p3_$tag = $&m"
  let m = 1e6 * abs(@n.xsteer3.xmn.nsg13_hv_nmos[ids])
  echo "steer_ua3_$tag = $&m"
  let m = b4 - dn - abs(@n.xsteer4.xmn.nsg13_hv_nmos[vdss])
  echo "margin_steer_n4_$tag = $&m"
  let m = dp - b4 - abs(@n.xsteer4.xmp.nsg13_hv_pmos[vdss])
  echo "margin_steer_p4_$tag = $&m"
  let m = 1e6 * abs(@n.xsteer4.xmn.nsg13_hv_nmos[ids])
  echo "steer_ua4_$tag = $&m"
  let m = b5 - dn - abs(@n.xsteer5.xmn.nsg13_hv_nmos[vdss])
  echo "margin_steer_n5_$tag = $&m"
  let m = dp - b5 - abs(@n.xsteer5.xmp.nsg13_hv_pmos[vdss])
  echo "margin_steer_p5_$tag = $&m"
  let m = 1e6 * abs(@n.xsteer5.xmn.nsg13_hv_nmos[ids])
  echo "steer_ua5_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp1.xma.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp1.xma.nsg13_hv_pmos[vdss])
  echo "margin_pair1_a_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp1.xmb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp1.xmb.nsg13_hv_pmos[vdss])
  echo "margin_pair1_b_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp1.xmta.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp1.xmta.nsg13_hv_pmos[vdss])
  echo "margin_pair1_tail_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp1.xmda.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp1.xmda.nsg13_hv_nmos[vdss])
  echo "margin_pair1_diode_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp2.xma.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp2.xma.nsg13_hv_pmos[vdss])
  echo "margin_pair2_a_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp2.xmb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp2.xmb.nsg13_hv_pmos[vdss])
  echo "margin_pair2_b_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp2.xmta.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp2.xmta.nsg13_hv_pmos[vdss])
  echo "margin_pair2_tail_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp2.xmda.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp2.xmda.nsg13_hv_nmos[vdss])
  echo "margin_pair2_diode_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp3.xma.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp3.xma.nsg13_hv_pmos[vdss])
  echo "margin_pair3_a_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp3.xmb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp3.xmb.nsg13_hv_pmos[vdss])
  echo "margin_pair3_b_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp3.xmta.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp3.xmta.nsg13_hv_pmos[vdss])
  echo "margin_pair3_tail_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp3.xmda.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp3.xmda.nsg13_hv_nmos[vdss])
  echo "margin_pair3_diode_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp4.xma.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp4.xma.nsg13_hv_pmos[vdss])
  echo "margin_pair4_a_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp4.xmb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp4.xmb.nsg13_hv_pmos[vdss])
  echo "margin_pair4_b_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp4.xmta.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp4.xmta.nsg13_hv_pmos[vdss])
  echo "margin_pair4_tail_$tag = $&m"
  let m = abs(@n.xdut.xcore.xcsbn_tia.xp4.xmda.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xcsbn_tia.xp4.xmda.nsg13_hv_nmos[vdss])
  echo "margin_pair4_diode_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpb1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpb1.nsg13_hv_pmos[vdss])
  echo "margin_ca_pb1_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpu1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpu1.nsg13_hv_pmos[vdss])
  echo "margin_ca_pu1_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpb2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpb2.nsg13_hv_pmos[vdss])
  echo "margin_ca_pb2_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpu2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpu2.nsg13_hv_pmos[vdss])
  echo "margin_ca_pu2_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpb3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpb3.nsg13_hv_pmos[vdss])
  echo "margin_ca_pb3_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpu3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpu3.nsg13_hv_pmos[vdss])
  echo "margin_ca_pu3_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpb4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpb4.nsg13_hv_pmos[vdss])
  echo "margin_ca_pb4_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpu4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpu4.nsg13_hv_pmos[vdss])
  echo "margin_ca_pu4_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpoa.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpoa.nsg13_hv_pmos[vdss])
  echo "margin_ca_poa_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpob.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpob.nsg13_hv_pmos[vdss])
  echo "margin_ca_pob_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmpo1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xcore.xca.xmpo1.nsg13_hv_pmos[vdss])
  echo "margin_ca_po1_$tag = $&m"
  let m = abs(@n.xdut.xcore.xca.xmco.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xca.xmco.nsg13_hv_nmos[vdss])
  echo "margin_ca_cascode_$tag = $&m"
  let m = abs(@n.xdut.xcore.xoutbuf.xmf.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xoutbuf.xmf.nsg13_hv_nmos[vdss])
  echo "margin_follower_$tag = $&m"
  let m = abs(@n.xdut.xcore.xoutbuf.xms.nsg13_hv_nmos[vds]) - abs(@n.xdut.xcore.xoutbuf.xms.nsg13_hv_nmos[vdss])
  echo "margin_follower_sink_$tag = $&m"
end
.endc
