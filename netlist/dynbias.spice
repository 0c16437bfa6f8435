.subckt dynbias vdd vss vc vref1 vref2 vref3 vref4 ispan ibias vfoot_p i0n i0p i0c
* PAIR BIAS
XMsp ispan ispan vdd vdd sg13_hv_pmos w=20u l=8u ng=2    ; ladder sinks I_span here
XMsn nbias ispan vdd vdd sg13_hv_pmos w=0.5u l=8u          ; about I_span/40 for the floor reference
XMnb nbias nbias vss vss sg13_hv_nmos w=40u l=1u ng=4    ; floor reference at low density
XMsc ncas ispan vdd vdd sg13_hv_pmos w=4u l=8u        ; I_span/5, enough for a cascode gate
XMnc ncas ncas vss vss sg13_hv_nmos w=1u l=10u

* STEERING PAIRS
Xp1 vdd vss vc vref1 ispan nbias ncas up1 dn1 csbn_pair rlen=65u   ; outer interval, 0.228 of the span
Xp2 vdd vss vc vref2 ispan nbias ncas up2 dn2 csbn_pair rlen=52u   ; inner interval, 0.215 of the span
Xp3 vdd vss vc vref3 ispan nbias ncas up3 dn3 csbn_pair rlen=52u
Xp4 vdd vss vc vref4 ispan nbias ncas up4 dn4 csbn_pair rlen=65u

* CONTROL LINES
XMu1 up1 up1 vfoot_p vdd sg13_hv_pmos w=10u l=2u
XMd1 dn1 dn1 vfoot_p vdd sg13_hv_pmos w=10u l=2u
XMu2 up2 up2 vfoot_p vdd sg13_hv_pmos w=10u l=2u
XMd2 dn2 dn2 vfoot_p vdd sg13_hv_pmos w=10u l=2u
XMu3 up3 up3 vfoot_p vdd sg13_hv_pmos w=10u l=2u
XMd3 dn3 dn3 vfoot_p vdd sg13_hv_pmos w=10u l=2u
XMu4 up4 up4 vfoot_p vdd sg13_hv_pmos w=10u l=2u
XMd4 dn4 dn4 vfoot_p vdd sg13_hv_pmos w=10u l=2u

* STEP CURRENTS
* I0/10 is 4.4, 5.4, 6.9, 9.7 and 16.1 uA on the five plateaus (1 : 1.22 :
* 1.57 : 2.2 : 3.67), so the TIA bandwidth stays flat as the feedback ratio falls.
XMib ibias ibias vdd vdd sg13_hv_pmos w=40u l=4u ng=4     ; bias sinks 10 uA here
XMbase isum ibias vdd vdd sg13_hv_pmos w=17.6u l=4u ng=2  ; 4.4 uA base
XMt1 cs1 ibias vdd vdd sg13_hv_pmos w=3.9u l=4u      ; 0.97 uA
XMt2 cs2 ibias vdd vdd sg13_hv_pmos w=6.2u l=4u      ; 1.55 uA
XMt3 cs3 ibias vdd vdd sg13_hv_pmos w=11u l=4u ng=2       ; 2.75 uA
XMt4 cs4 ibias vdd vdd sg13_hv_pmos w=25.6u l=4u ng=3     ; 6.4 uA

* STEERING OF THE STEPS
* Each step splits in the ratio of its pair's up and dn currents, at the
* density of the line diodes.
XMs1u isum up1 cs1 vdd sg13_hv_pmos w=1.94u l=2u
XMs1d vss dn1 cs1 vdd sg13_hv_pmos w=1.94u l=2u
XMs2u isum up2 cs2 vdd sg13_hv_pmos w=3.1u l=2u
XMs2d vss dn2 cs2 vdd sg13_hv_pmos w=3.1u l=2u
XMs3u isum up3 cs3 vdd sg13_hv_pmos w=5.5u l=2u
XMs3d vss dn3 cs3 vdd sg13_hv_pmos w=5.5u l=2u
XMs4u isum up4 cs4 vdd sg13_hv_pmos w=12.8u l=2u ng=2
XMs4d vss dn4 cs4 vdd sg13_hv_pmos w=12.8u l=2u ng=2

* I0 OUTPUTS
* Two separate mirrors feed the M1 and M2 replicas in the TIA, and a third
* the I0 arrays of csbn_tia.
XMsum isum isum vss vss sg13_hv_nmos w=20u l=2u ng=2
XMo1 i0n isum vss vss sg13_hv_nmos w=20u l=2u ng=2
XMo2 i0p isum vss vss sg13_hv_nmos w=20u l=2u ng=2
XMo3 i0c isum vss vss sg13_hv_nmos w=20u l=2u ng=2  ; I0/10 into the I0 arrays of csbn_tia
.ends dynbias
