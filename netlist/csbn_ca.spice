.subckt csbn_ca vdd vss vc vref1 vref2 vref3 vref4 ispan ibias vfoot_n vfoot_p
+ vcpa1 vcpa2 vcpa3 vcpa4 vcpb1 vcpb2 vcpb3 vcpb4
+ vcna1 vcna2 vcna3 vcna4 vcnb1 vcnb2 vcnb3 vcnb4

* PAIR BIAS
XMspan ispan ispan vdd vdd sg13_hv_pmos w=20u l=8u ng=2 ; carries I_span, each pair tail is half of it
XMbnp vbn ispan vdd vdd sg13_hv_pmos w=0.5u l=8u          ; about I_span/40 into the floor reference
XMbn vbn vbn vss vss sg13_hv_nmos w=40u l=1u ng=4      ; floor reference at low density
XMib ibias ibias vdd vdd sg13_hv_pmos w=2.5u l=2u       ; bias block sinks 2.5 uA here
XMcsp vcasn ibias vdd vdd sg13_hv_pmos w=0.5u l=2u      ; 0.5 uA
XMcsn vcasn vcasn vss vss sg13_hv_nmos w=0.5u l=7u      ; strong inversion, about 1.0 V

* COMPARING PAIRS
* vref1..vref4 are the ladder's CA references, half an outer interval above the TIA's.
Xpair1 vdd vss vc vref1 ispan vbn vcasn vcpb1 vcpa1 csbn_pair rlen=65u   ; outer interval, 1.06 times wider
Xpair2 vdd vss vc vref2 ispan vbn vcasn vcpb2 vcpa2 csbn_pair rlen=52u   ; inner interval, 0.215 of the span
Xpair3 vdd vss vc vref3 ispan vbn vcasn vcpb3 vcpa3 csbn_pair rlen=52u   ; inner interval
Xpair4 vdd vss vc vref4 ispan vbn vcasn vcpb4 vcpa4 csbn_pair rlen=65u   ; outer interval

* PMOS GATE DIODES
* The CA unit current runs from 3 uA at low gain to 9 uA at high gain. The
* diodes put I_span near the density of the CA's PMOS steering device
* (w=11u l=0.5u) at 6 uA, which keeps the unit drains near the foot at the
* high end. Diodes and copies are long because a mismatch between the a and
* b lines of one pair moves that transition along VC.
XMpa1 vcpa1 vcpa1 vfoot_p vdd sg13_hv_pmos w=18.4u l=1u ng=2    ; I_span at 6 uA density
XMpb1 vcpb1 vcpb1 vfoot_p vdd sg13_hv_pmos w=18.4u l=1u ng=2    ; I_span at 6 uA density
XMpa2 vcpa2 vcpa2 vfoot_p vdd sg13_hv_pmos w=18.4u l=1u ng=2    ; I_span at 6 uA density
XMpb2 vcpb2 vcpb2 vfoot_p vdd sg13_hv_pmos w=18.4u l=1u ng=2    ; I_span at 6 uA density
XMpa3 vcpa3 vcpa3 vfoot_p vdd sg13_hv_pmos w=18.4u l=1u ng=2    ; I_span at 6 uA density
XMpb3 vcpb3 vcpb3 vfoot_p vdd sg13_hv_pmos w=18.4u l=1u ng=2    ; I_span at 6 uA density
XMpa4 vcpa4 vcpa4 vfoot_p vdd sg13_hv_pmos w=18.4u l=1u ng=2    ; I_span at 6 uA density
XMpb4 vcpb4 vcpb4 vfoot_p vdd sg13_hv_pmos w=18.4u l=1u ng=2    ; I_span at 6 uA density

* PMOS COPIES
XMca1 vcna1 vcpa1 vfoot_p vdd sg13_hv_pmos w=3.7u l=1u          ; a fifth, to save current
XMcb1 vcnb1 vcpb1 vfoot_p vdd sg13_hv_pmos w=3.7u l=1u          ; a fifth
XMca2 vcna2 vcpa2 vfoot_p vdd sg13_hv_pmos w=3.7u l=1u          ; a fifth
XMcb2 vcnb2 vcpb2 vfoot_p vdd sg13_hv_pmos w=3.7u l=1u          ; a fifth
XMca3 vcna3 vcpa3 vfoot_p vdd sg13_hv_pmos w=3.7u l=1u          ; a fifth
XMcb3 vcnb3 vcpb3 vfoot_p vdd sg13_hv_pmos w=3.7u l=1u          ; a fifth
XMca4 vcna4 vcpa4 vfoot_p vdd sg13_hv_pmos w=3.7u l=1u          ; a fifth
XMcb4 vcnb4 vcpb4 vfoot_p vdd sg13_hv_pmos w=3.7u l=1u          ; a fifth

* NMOS GATE DIODES
XMna1 vcna1 vcna1 vfoot_n vss sg13_hv_nmos w=5u l=3u            ; NMOS steering density (w=10u l=1u) at 6 uA
XMnb1 vcnb1 vcnb1 vfoot_n vss sg13_hv_nmos w=5u l=3u            ; same
XMna2 vcna2 vcna2 vfoot_n vss sg13_hv_nmos w=5u l=3u            ; same
XMnb2 vcnb2 vcnb2 vfoot_n vss sg13_hv_nmos w=5u l=3u            ; same
XMna3 vcna3 vcna3 vfoot_n vss sg13_hv_nmos w=5u l=3u            ; same
XMnb3 vcnb3 vcnb3 vfoot_n vss sg13_hv_nmos w=5u l=3u            ; same
XMna4 vcna4 vcna4 vfoot_n vss sg13_hv_nmos w=5u l=3u            ; same
XMnb4 vcnb4 vcnb4 vfoot_n vss sg13_hv_nmos w=5u l=3u            ; same
.ends csbn_ca
