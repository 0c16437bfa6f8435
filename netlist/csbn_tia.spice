.subckt csbn_tia vdd vss vc vref1 vref2 vref3 vref4 ispan vfoot_n vfoot_p vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5
* PAIR BIAS
XMsp ispan ispan vdd vdd sg13_hv_pmos w=20u l=8u ng=2    ; ladder sinks I_span here, pair 1 tail is I_span
XMsn nbias ispan vdd vdd sg13_hv_pmos w=20u l=8u ng=2
XMnb nbias nbias vss vss sg13_hv_nmos w=10u l=2u    ; reference for the tail floors
XMsc ncas ispan vdd vdd sg13_hv_pmos w=20u l=8u ng=2
XMnc ncas ncas vss vss sg13_hv_nmos w=1u l=2u       ; cascode gate near 1.0 V

* STEERING CASCADE
* The up current of pair k is the tail of pair k+1 and its dn current is gate
* line k, so line k carries I_t s(k-1) (1 - s(k)) with no subtraction. Each
* tail diode also carries a floor of about 0.5% of I_span, so no pair is ever
* left without a tail at the gain ends.
Xp1 vdd vss vc vref1 ispan nbias ncas tail2 vcp1 csbn_pair rlen=77u
XMt2 tail2 tail2 vdd vdd sg13_hv_pmos w=20u l=8u ng=2    ; same as the two tails of the next pair
XMf2a tail2 nbias f2 vss sg13_hv_nmos w=0.5u l=10u  ; floor, two in series for 0.5%
XMf2b f2 nbias vss vss sg13_hv_nmos w=0.5u l=10u
Xp2 vdd vss vc vref2 tail2 nbias ncas tail3 vcp2 csbn_pair rlen=55u
XMt3 tail3 tail3 vdd vdd sg13_hv_pmos w=20u l=8u ng=2
XMf3a tail3 nbias f3 vss sg13_hv_nmos w=0.5u l=10u
XMf3b f3 nbias vss vss sg13_hv_nmos w=0.5u l=10u
Xp3 vdd vss vc vref3 tail3 nbias ncas tail4 vcp3 csbn_pair rlen=55u
XMt4 tail4 tail4 vdd vdd sg13_hv_pmos w=20u l=8u ng=2
XMf4a tail4 nbias f4 vss sg13_hv_nmos w=0.5u l=10u
XMf4b f4 nbias vss vss sg13_hv_nmos w=0.5u l=10u
Xp4 vdd vss vc vref4 tail4 nbias ncas vcp5 vcp4 csbn_pair rlen=77u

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
