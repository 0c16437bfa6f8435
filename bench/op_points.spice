.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/tgc_core.spice
.include $ROOT/netlist/tgc_afe.spice
Xdut vdd 0 in out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3 tgc_afe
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
  * The TIA core is simulated from its extraction, whose devices are renumbered,
  * so its devices are not probed here and the branch nodes stand for their headroom.
  echo "branch1_$tag = $&b1"
  echo "branch2_$tag = $&b2"
  echo "branch3_$tag = $&b3"
  echo "branch4_$tag = $&b4"
  echo "branch5_$tag = $&b5"
  echo "out_$tag = $&outv"
  echo "ca_out_$tag = $&caout"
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
