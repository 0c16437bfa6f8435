.subckt csbn_tia vdd vss vc vref1 vref2 vref3 vref4 ispan vfoot_n vfoot_p vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5
* PAIR BIAS
XMsp ispan ispan vdd vdd sg13_hv_pmos w=20u l=8u    ; ladder sinks I_span here
XMsn nbias1 ispan vdd vdd sg13_hv_pmos w=20u l=8u
XMnb1 nbias1 nbias1 vss vss sg13_hv_nmos w=10.3u l=2u ; fold sinks at 0.97 of the tail
XMsc ncas ispan vdd vdd sg13_hv_pmos w=20u l=8u
XMnc ncas ncas vss vss sg13_hv_nmos w=1u l=2u       ; cascode gate near 1.0 V

* STEERING CASCADE
* The pairs are chained: the up current of pair k is the tail of pair k+1, and
* the dn current of pair k is gate line k. Line k so carries I_t s(k-1) (1 - s(k))
* with no subtraction, and an idle line carries only the tails of the pairs.
* The fold sinks run at 0.97 of their tail, so an idle output clips to zero and
* the live one gives 0.94 of the tail. The tail diodes are scaled by 0.94 to
* give every pair the same tail, hence the same transition width.
Xp1 vdd vss vc vref1 ispan nbias1 ncas tail2 vcp1 csbn_pair rlen=77u
XMt2 tail2 tail2 vdd vdd sg13_hv_pmos w=18.8u l=8u
XMf2 nbias2 tail2 vdd vdd sg13_hv_pmos w=20u l=8u
XMnb2 nbias2 nbias2 vss vss sg13_hv_nmos w=10.3u l=2u
Xp2 vdd vss vc vref2 tail2 nbias2 ncas tail3 vcp2 csbn_pair rlen=55u
XMt3 tail3 tail3 vdd vdd sg13_hv_pmos w=18.8u l=8u
XMf3 nbias3 tail3 vdd vdd sg13_hv_pmos w=20u l=8u
XMnb3 nbias3 nbias3 vss vss sg13_hv_nmos w=10.3u l=2u
Xp3 vdd vss vc vref3 tail3 nbias3 ncas tail4 vcp3 csbn_pair rlen=55u
XMt4 tail4 tail4 vdd vdd sg13_hv_pmos w=18.8u l=8u
XMf4 nbias4 tail4 vdd vdd sg13_hv_pmos w=20u l=8u
XMnb4 nbias4 nbias4 vss vss sg13_hv_nmos w=10.3u l=2u
Xp4 vdd vss vc vref4 tail4 nbias4 ncas vcp5 vcp4 csbn_pair rlen=77u

* PMOS GATE LINES
* Diodes at the density of the PMOS steering devices at I0 = 100 uA, standing on vfoot_p.
XMdp1 vcp1 vcp1 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdp2 vcp2 vcp2 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdp3 vcp3 vcp3 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdp4 vcp4 vcp4 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdp5 vcp5 vcp5 vfoot_p vdd sg13_hv_pmos w=4u l=1u

* NMOS GATE LINES
* Each PMOS line is copied into a diode on vfoot_n, so both arrays steer by the
* same fractions.
XMc1 vcn1 vcp1 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc2 vcn2 vcp2 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc3 vcn3 vcp3 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc4 vcn4 vcp4 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc5 vcn5 vcp5 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdn1 vcn1 vcn1 vfoot_n vss sg13_hv_nmos w=2u l=1u
XMdn2 vcn2 vcn2 vfoot_n vss sg13_hv_nmos w=2u l=1u
XMdn3 vcn3 vcn3 vfoot_n vss sg13_hv_nmos w=2u l=1u
XMdn4 vcn4 vcn4 vfoot_n vss sg13_hv_nmos w=2u l=1u
XMdn5 vcn5 vcn5 vfoot_n vss sg13_hv_nmos w=2u l=1u
Cwire_vcn1 vcn1 vss 20f                              ; estimated gate-line wires to the TIA
Cwire_vcn2 vcn2 vss 20f
Cwire_vcn3 vcn3 vss 20f
Cwire_vcn4 vcn4 vss 20f
Cwire_vcn5 vcn5 vss 20f
Cwire_vcp1 vcp1 vss 20f
Cwire_vcp2 vcp2 vss 20f
Cwire_vcp3 vcp3 vss 20f
Cwire_vcp4 vcp4 vss 20f
Cwire_vcp5 vcp5 vss 20f
.ends csbn_tia
