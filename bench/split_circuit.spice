* SUPPLIES AND REFERENCES
* The real bias block and ladder give every level, so each corner sees its own
* references. The codes 3 and 9 lie next to those that trim picks at tt, so the
* transitions are measured on a ladder of the width that the channel runs on.
vsupply vdd 0 dc {vdd}
vcontrol vc_src 0 dc {vcv} ac 0
Rcontrol vc_src vc 1k
iref_src 0 iref 10u
Riref iref 0 20meg
vtl0 triml0 0 {vdd*(code_low-2*floor(code_low/2))}
vtl1 triml1 0 {vdd*(floor(code_low/2)-2*floor(code_low/4))}
vtl2 triml2 0 {vdd*(floor(code_low/4)-2*floor(code_low/8))}
vtl3 triml3 0 {vdd*(floor(code_low/8)-2*floor(code_low/16))}
vth0 trimh0 0 {vdd*(code_high-2*floor(code_high/2))}
vth1 trimh1 0 {vdd*(floor(code_high/2)-2*floor(code_high/4))}
vth2 trimh2 0 {vdd*(floor(code_high/4)-2*floor(code_high/8))}
vth3 trimh3 0 {vdd*(floor(code_high/8)-2*floor(code_high/16))}
Xbias vdd 0 iref ib_ladder ib_dynbias ib_tia ib_csbn_ca ib_ca ib_outbuf
+ vfoot_n vfoot_n vfoot_p vfoot_p vcm vrl vrl bias
Xladder vdd 0 ib_ladder triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3
+ vref1 vref2 vref3 vref4 vrefc1 vrefc2 vrefc3 vrefc4 ladder_low ladder_high ladder_low ladder_high ispan_tia ispan_ca ispan_dyn ladder
XMload_tia ib_tia ib_tia vdd vdd sg13_hv_pmos w=10u l=2u
XMload_ca ib_ca ib_ca vdd vdd sg13_hv_pmos w=10u l=2u
XMload_out ib_outbuf ib_outbuf vdd vdd sg13_hv_pmos w=10u l=2u

* TIA INTERVAL
* I0 comes from the real dynbias through copies of the TIA's M1 and M2
* replicas and of M1 and M2. dynbias reads its own control input, which
* follows vc or sits on the lowest or highest I0 plateau. The small-signal
* current is injected at both drains, and every branch drain is held at the
* branch level, NMOS and PMOS apart.
vcontrol_dyn vcd_src 0 dc {dynfollow*vcv + (1 - dynfollow)*vcdyn}
Rcontrol_dyn vcd_src vcd 1k
Xcsbn_tia vdd 0 vc vref1 vref2 vref3 vref4 ispan_tia i0c vfoot_n vfoot_p
+ vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5 csbn_tia
Xdynbias vdd 0 vcd vref1 vref2 vref3 vref4 ispan_dyn ib_dynbias vfoot_p i0n i0p i0c dynbias
XMi0n i0n i0n vdd vdd sg13_hv_pmos w=10u l=2u
XMi0m g1 i0n vdd vdd sg13_hv_pmos w=10u l=2u
XM1r g1 g1 0 0 sg13_hv_nmos w=9.6u l=0.5u
XM1 dn g1 0 0 sg13_hv_nmos w=96u l=0.5u ng=12
XM2r i0p i0p vdd vdd sg13_hv_pmos w=24u l=0.5u ng=3
XM2 dp i0p vdd vdd sg13_hv_pmos w=240u l=0.5u ng=24
iinj 0 dn dc 0 ac 1u
iinjp dp 0 dc 0 ac 1u
XMn1 d1 vcn1 dn 0 sg13_hv_nmos w=40u l=1u ng=4
XMn2 d2 vcn2 dn 0 sg13_hv_nmos w=40u l=1u ng=4
XMn3 d3 vcn3 dn 0 sg13_hv_nmos w=40u l=1u ng=4
XMn4 d4 vcn4 dn 0 sg13_hv_nmos w=40u l=1u ng=4
XMn5 d5 vcn5 dn 0 sg13_hv_nmos w=40u l=1u ng=4
XMp1 e1 vcp1 dp vdd sg13_hv_pmos w=80u l=1u ng=8
XMp2 e2 vcp2 dp vdd sg13_hv_pmos w=80u l=1u ng=8
XMp3 e3 vcp3 dp vdd sg13_hv_pmos w=80u l=1u ng=8
XMp4 e4 vcp4 dp vdd sg13_hv_pmos w=80u l=1u ng=8
XMp5 e5 vcp5 dp vdd sg13_hv_pmos w=80u l=1u ng=8
vb1 d1 0 dc 1.6
vb2 d2 0 dc 1.6
vb3 d3 0 dc 1.6
vb4 d4 0 dc 1.6
vb5 d5 0 dc 1.6
vp1 0 e1 dc -1.6
vp2 0 e2 dc -1.6
vp3 0 e3 dc -1.6
vp4 0 e4 dc -1.6
vp5 0 e5 dc -1.6

* CA INTERVAL
* The unit current is I_cg over the number of input-side units, so unit 1
* steers at 3.0 to 3.6 uA and unit 4 at 6 to 9 uA. Each unit runs at both
* ends of its own range. The input-side drain is held at the mirror gate
* level and the output-side drain at the cascode source level.
Xcsbn_ca vdd 0 vc vrefc1 vrefc2 vrefc3 vrefc4 ispan_ca ib_csbn_ca vfoot_n vfoot_p
+ vcpa1 vcpa2 vcpa3 vcpa4 vcpb1 vcpb2 vcpb3 vcpb4 vcna1 vcna2 vcna3 vcna4 vcnb1 vcnb2 vcnb3 vcnb4 csbn_ca
iu1lo 0 vgn1lo dc 3u
XMg1lo vgn1lo vgn1lo 0 0 sg13_hv_nmos w=4u l=1.5u
XMu1lo nu1lo vgn1lo 0 0 sg13_hv_nmos w=4u l=1.5u
XMa1lo a1lo vcna1 nu1lo 0 sg13_hv_nmos w=10u l=1u ng=2
XMb1lo b1lo vcnb1 nu1lo 0 sg13_hv_nmos w=10u l=1u ng=2
iinj1lo 0 nu1lo dc 0 ac 1u
vsa1lo a1lo a1lo_hold dc 0
Ea1lo a1lo_hold 0 vgn1lo 0 1
vbn1lo b1lo 0 dc 0.8

iu4lo 0 vgn4lo dc 6u
XMg4lo vgn4lo vgn4lo 0 0 sg13_hv_nmos w=4u l=1.5u
XMu4lo nu4lo vgn4lo 0 0 sg13_hv_nmos w=4u l=1.5u
XMa4lo a4lo vcna4 nu4lo 0 sg13_hv_nmos w=10u l=1u ng=2
XMb4lo b4lo vcnb4 nu4lo 0 sg13_hv_nmos w=10u l=1u ng=2
iinj4lo 0 nu4lo dc 0 ac 1u
vsa4lo a4lo a4lo_hold dc 0
Ea4lo a4lo_hold 0 vgn4lo 0 1
vbn4lo b4lo 0 dc 0.8

iu1hi 0 vgn1hi dc 3.6u
XMg1hi vgn1hi vgn1hi 0 0 sg13_hv_nmos w=4u l=1.5u
XMu1hi nu1hi vgn1hi 0 0 sg13_hv_nmos w=4u l=1.5u
XMa1hi a1hi vcna1 nu1hi 0 sg13_hv_nmos w=10u l=1u ng=2
XMb1hi b1hi vcnb1 nu1hi 0 sg13_hv_nmos w=10u l=1u ng=2
iinj1hi 0 nu1hi dc 0 ac 1u
vsa1hi a1hi a1hi_hold dc 0
Ea1hi a1hi_hold 0 vgn1hi 0 1
vbn1hi b1hi 0 dc 0.8

iu4hi 0 vgn4hi dc 9u
XMg4hi vgn4hi vgn4hi 0 0 sg13_hv_nmos w=4u l=1.5u
XMu4hi nu4hi vgn4hi 0 0 sg13_hv_nmos w=4u l=1.5u
XMa4hi a4hi vcna4 nu4hi 0 sg13_hv_nmos w=10u l=1u ng=2
XMb4hi b4hi vcnb4 nu4hi 0 sg13_hv_nmos w=10u l=1u ng=2
iinj4hi 0 nu4hi dc 0 ac 1u
vsa4hi a4hi a4hi_hold dc 0
Ea4hi a4hi_hold 0 vgn4hi 0 1
vbn4hi b4hi 0 dc 0.8
