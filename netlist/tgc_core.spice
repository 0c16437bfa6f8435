.subckt tgc_core vdd vss in in_amp out vc iref triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3
+ cm_avg cm_sense ca_in ca_sense vfoot_n vfoot_n_sense vfoot_p vfoot_p_sense vrl vrl_sense vlo vlo_sense vhi vhi_sense
* SHARED BIAS AND REFERENCES
Xbias vdd vss iref ib_ladder ib_dynbias ib_tia ib_csbn_ca ib_ca ib_outbuf
+ vfoot_n vfoot_n_sense vfoot_p vfoot_p_sense vcm vrl vrl_sense bias
Xladder vdd vss ib_ladder triml0 triml1 triml2 triml3 trimh0 trimh1 trimh2 trimh3
+ vref1 vref2 vref3 vref4 vrefc1 vrefc2 vrefc3 vrefc4 vlo vhi vlo_sense vhi_sense ispan_tia ispan_ca ispan_dyn ladder

* FIRST STAGE
Xcsbn_tia vdd vss vc vref1 vref2 vref3 vref4 ispan_tia i0c vfoot_n vfoot_p
+ vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5 csbn_tia
Xdynbias vdd vss vc vref1 vref2 vref3 vref4 ispan_dyn ib_dynbias vfoot_p i0n i0p i0c dynbias
Xtia_core vdd vss in in_amp ca_in g1 g2 b1 b2 b3 b4 b5
+ vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5 tia_core
Xtia_bias vdd vss in g1 g2 b1 b2 b3 b4 b5 i0n i0p ib_tia vcm cm_avg cm_sense tia_bias

* SECOND STAGE
Xcsbn_ca vdd vss vc vrefc1 vrefc2 vrefc3 vrefc4 ispan_ca ib_csbn_ca vfoot_n vfoot_p
+ vcpa1 vcpa2 vcpa3 vcpa4 vcpb1 vcpb2 vcpb3 vcpb4 vcna1 vcna2 vcna3 vcna4 vcnb1 vcnb2 vcnb3 vcnb4 csbn_ca
Xca vdd vss ca_in ca_sense ca_out ib_ca
+ vcpa1 vcpa2 vcpa3 vcpa4 vcpb1 vcpb2 vcpb3 vcpb4 vcna1 vcna2 vcna3 vcna4 vcnb1 vcnb2 vcnb3 vcnb4 ca
Xoutbuf vdd vss ca_out vrl ib_outbuf out outbuf
Cwire_ca_in ca_in vss 30f                         ; estimated wire to the CA
.ends tgc_core
