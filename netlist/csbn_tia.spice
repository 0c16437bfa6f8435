.subckt csbn_tia vdd vss vc vref1 vref2 vref3 vref4 ispan vfoot_n vfoot_p vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5
* PAIR BIAS
XMsp ispan ispan vdd vdd sg13_hv_pmos w=10u l=4u    ; ladder sinks I_span here
XMsn nbias ispan vdd vdd sg13_hv_pmos w=10u l=4u
XMnb nbias nbias vss vss sg13_hv_nmos w=10u l=2u    ; fold sink reference
XMsc ncas ispan vdd vdd sg13_hv_pmos w=10u l=4u
XMnc ncas ncas vss vss sg13_hv_nmos w=1u l=2u       ; cascode gate near 1.0 V

* STEERING PAIRS
* Line k takes dn of pair k and up of pair k-1, so it carries I_t (s(k-1) - s(k)).
* Outer intervals are 11.3 dB wide against 9.5 dB inside, so their
* degeneration is longer.
Xp1 vdd vss vc vref1 ispan nbias ncas vcp2 vcp1 csbn_pair rlen=77u
Xp2 vdd vss vc vref2 ispan nbias ncas vcp3 vcp2 csbn_pair rlen=55u
Xp3 vdd vss vc vref3 ispan nbias ncas vcp4 vcp3 csbn_pair rlen=55u
Xp4 vdd vss vc vref4 ispan nbias ncas vcp5 vcp4 csbn_pair rlen=77u

* PUSH REFERENCE
* Lines 2 to 4 are pulled by two cascodes, one I_t too much. A replica of two
* fold sinks less one tail sets the current pushed back, scaled to 0.99 so an
* idle line keeps a trickle and sits near its on level.
XMr1 npush nbias vss vss sg13_hv_nmos w=10u l=2u
XMr2 npush nbias vss vss sg13_hv_nmos w=10u l=2u
XMrt npush ispan vdd vdd sg13_hv_pmos w=10u l=4u
XMrd npush npush vdd vdd sg13_hv_pmos w=10u l=2u
XMq2 vcp2 npush vdd vdd sg13_hv_pmos w=9.9u l=2u
XMq3 vcp3 npush vdd vdd sg13_hv_pmos w=9.9u l=2u
XMq4 vcp4 npush vdd vdd sg13_hv_pmos w=9.9u l=2u

* PMOS GATE LINES
* Diodes at the density of the PMOS steering devices at I0 = 80 uA, standing on vfoot_p.
XMdp1 vcp1 vcp1 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMdp2 vcp2 vcp2 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMdp3 vcp3 vcp3 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMdp4 vcp4 vcp4 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMdp5 vcp5 vcp5 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u

* NMOS GATE LINES
* Each PMOS line is copied into a diode on vfoot_n, so both arrays steer by the
* same fractions.
XMc1 vcn1 vcp1 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMc2 vcn2 vcp2 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMc3 vcn3 vcp3 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMc4 vcn4 vcp4 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMc5 vcn5 vcp5 vfoot_p vdd sg13_hv_pmos w=3.75u l=0.5u
XMdn1 vcn1 vcn1 vfoot_n vss sg13_hv_nmos w=2.5u l=0.5u
XMdn2 vcn2 vcn2 vfoot_n vss sg13_hv_nmos w=2.5u l=0.5u
XMdn3 vcn3 vcn3 vfoot_n vss sg13_hv_nmos w=2.5u l=0.5u
XMdn4 vcn4 vcn4 vfoot_n vss sg13_hv_nmos w=2.5u l=0.5u
XMdn5 vcn5 vcn5 vfoot_n vss sg13_hv_nmos w=2.5u l=0.5u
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
