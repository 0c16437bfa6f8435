.subckt csbn_tia vdd vss vc vref1 vref2 vref3 vref4 ispan i0c vfoot_n vfoot_p vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5
* PAIR BIAS
XMsp ispan ispan vdd vdd sg13_hv_pmos w=20u l=8u ng=2    ; ladder sinks I_span here, pair 1 tail is I_span
XMsn nbias ispan vdd vdd sg13_hv_pmos w=0.5u l=8u          ; about I_span/40 for the floor reference
XMnb nbias nbias vss vss sg13_hv_nmos w=40u l=1u ng=4    ; floor reference at low density
XMsc ncas ispan vdd vdd sg13_hv_pmos w=20u l=8u ng=2
XMnc ncas ncas vss vss sg13_hv_nmos w=1u l=2u       ; cascode gate near 1.0 V
XMsk kgate ispan vdd vdd sg13_hv_pmos w=0.5u l=8u          ; about I_span/40 for the array cascodes
XMk1 kgate kgate kmid vss sg13_hv_nmos w=1u l=8u     ; two stacked diodes, 1.4 to 1.8 V over the corners
XMk2 kmid kmid vss vss sg13_hv_nmos w=1u l=8u

* STEERING CASCADE
* The up current of pair k is the tail of pair k+1 and its dn current is line
* k, so line k carries I_t s(k-1) (1 - s(k)) with no subtraction. The pair
* floors keep every tail and line above leakage at the gain ends.
Xp1 vdd vss vc vref1 ispan nbias ncas tail2 q1 csbn_pair rlen=77u
XMt2 tail2 tail2 vdd vdd sg13_hv_pmos w=20u l=8u ng=2    ; same as the two tails of the next pair
Xp2 vdd vss vc vref2 tail2 nbias ncas tail3 q2 csbn_pair rlen=55u
XMt3 tail3 tail3 vdd vdd sg13_hv_pmos w=20u l=8u ng=2
Xp3 vdd vss vc vref3 tail3 nbias ncas tail4 q3 csbn_pair rlen=55u
XMt4 tail4 tail4 vdd vdd sg13_hv_pmos w=20u l=8u ng=2
Xp4 vdd vss vc vref4 tail4 nbias ncas q5 q4 csbn_pair rlen=77u

* CASCADE FRACTIONS
* Each cascade line is copied into a weak-inversion diode on vfoot_n.
XMq1 q1 q1 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMq2 q2 q2 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMq3 q3 q3 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMq4 q4 q4 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMq5 q5 q5 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMh1 w1 q1 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMh2 w2 q2 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMh3 w3 q3 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMh4 w4 q4 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMh5 w5 q5 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMw1 w1 w1 vfoot_n vss sg13_hv_nmos w=160u l=0.5u ng=16   ; 0.0125 uA a square at most, deep in weak inversion
XMw2 w2 w2 vfoot_n vss sg13_hv_nmos w=160u l=0.5u ng=16
XMw3 w3 w3 vfoot_n vss sg13_hv_nmos w=160u l=0.5u ng=16
XMw4 w4 w4 vfoot_n vss sg13_hv_nmos w=160u l=0.5u ng=16
XMw5 w5 w5 vfoot_n vss sg13_hv_nmos w=160u l=0.5u ng=16

* I0 ARRAYS
* Two equal arrays of five NMOS devices share I0/10 from dynbias by the
* cascade's fractions. In weak inversion the split does not depend on the
* tail, so every line below scales with I0 while the pair tails, and the
* transition widths, stay fixed. Each array's I0/20 runs from 0.54 to 1.96
* times the diode current over the plateaus, so the arrays and their diodes
* run at a quarter of the steering density to keep that swing in weak
* inversion. The drains are cascoded because the 0.5 um devices would
* otherwise split by their drain levels, which differ by up to 0.5 V between
* an on and an idle line. Array a makes the PMOS lines and array b the NMOS
* lines, side by side, so neither line is copied from the other after its
* filter.
XMa1 ka1 w1 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16   ; 10 um fingers, same gate area as 80 um by 1 um
XMa2 ka2 w2 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMa3 ka3 w3 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMa4 ka4 w4 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMa5 ka5 w5 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMb1 kb1 w1 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMb2 kb2 w2 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMb3 kb3 w3 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMb4 kb4 w4 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMb5 kb5 w5 i0c vss sg13_hv_nmos w=160u l=0.5u ng=16
XMka1 vpr1 kgate ka1 vss sg13_hv_nmos w=10u l=1u      ; array drains at 0.6 to 1.1 V whatever the line level
XMka2 vpr2 kgate ka2 vss sg13_hv_nmos w=10u l=1u
XMka3 vpr3 kgate ka3 vss sg13_hv_nmos w=10u l=1u
XMka4 vpr4 kgate ka4 vss sg13_hv_nmos w=10u l=1u
XMka5 vpr5 kgate ka5 vss sg13_hv_nmos w=10u l=1u
XMkb1 vps1 kgate kb1 vss sg13_hv_nmos w=10u l=1u
XMkb2 vps2 kgate kb2 vss sg13_hv_nmos w=10u l=1u
XMkb3 vps3 kgate kb3 vss sg13_hv_nmos w=10u l=1u
XMkb4 vps4 kgate kb4 vss sg13_hv_nmos w=10u l=1u
XMkb5 vps5 kgate kb5 vss sg13_hv_nmos w=10u l=1u

* PMOS LINES
* Diodes at the density of the PMOS steering devices (80 um at I0), so the
* PMOS array divides I0 as the I0 arrays divide I0/10 at every plateau.
XMdp1 vpr1 vpr1 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdp2 vpr2 vpr2 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdp3 vpr3 vpr3 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdp4 vpr4 vpr4 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdp5 vpr5 vpr5 vfoot_p vdd sg13_hv_pmos w=4u l=1u

* NMOS LINES
* Array b's currents are turned by diodes and copies into diodes at the
* density of the NMOS steering devices (40 um at I0).
XMds1 vps1 vps1 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMds2 vps2 vps2 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMds3 vps3 vps3 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMds4 vps4 vps4 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMds5 vps5 vps5 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc1 vnr1 vps1 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc2 vnr2 vps2 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc3 vnr3 vps3 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc4 vnr4 vps4 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMc5 vnr5 vps5 vfoot_p vdd sg13_hv_pmos w=4u l=1u
XMdn1 vnr1 vnr1 vfoot_n vss sg13_hv_nmos w=2u l=1u
XMdn2 vnr2 vnr2 vfoot_n vss sg13_hv_nmos w=2u l=1u
XMdn3 vnr3 vnr3 vfoot_n vss sg13_hv_nmos w=2u l=1u
XMdn4 vnr4 vnr4 vfoot_n vss sg13_hv_nmos w=2u l=1u
XMdn5 vnr5 vnr5 vfoot_n vss sg13_hv_nmos w=2u l=1u

* LINE FILTERS
* 330 kohm and about 0.4 pF with the gates on every line, a pole near
* 1.2 MHz, keep the line noise out of the 10 MHz band. A larger capacitor
* would slow a line that is turning off, whose diode carries little current.
* The NMOS and PMOS lines are filtered after they part, with equal time
* constants (NMOS caps larger by the difference in steering gate capacitance),
* so both arrays follow VC together.
XRn1 vnr1 vcn1 vss rhigh w=0.5u l=121u
XRn2 vnr2 vcn2 vss rhigh w=0.5u l=121u
XRn3 vnr3 vcn3 vss rhigh w=0.5u l=121u
XRn4 vnr4 vcn4 vss rhigh w=0.5u l=121u
XRn5 vnr5 vcn5 vss rhigh w=0.5u l=121u
XCn1 vcn1 vss cap_cmim w=15.6u l=15.6u   ; 115 fF above the PMOS caps, the steering gate and wiring difference
XCn2 vcn2 vss cap_cmim w=15.6u l=15.6u
XCn3 vcn3 vss cap_cmim w=15.6u l=15.6u
XCn4 vcn4 vss cap_cmim w=15.6u l=15.6u
XCn5 vcn5 vss cap_cmim w=15.6u l=15.6u
XRp1 vpr1 vcp1 vss rhigh w=0.5u l=121u
XRp2 vpr2 vcp2 vss rhigh w=0.5u l=121u
XRp3 vpr3 vcp3 vss rhigh w=0.5u l=121u
XRp4 vpr4 vcp4 vss rhigh w=0.5u l=121u
XRp5 vpr5 vcp5 vss rhigh w=0.5u l=121u
XCp1 vcp1 vdd cap_cmim w=12.9u l=12.9u
XCp2 vcp2 vdd cap_cmim w=12.9u l=12.9u
XCp3 vcp3 vdd cap_cmim w=12.9u l=12.9u
XCp4 vcp4 vdd cap_cmim w=12.9u l=12.9u
XCp5 vcp5 vdd cap_cmim w=12.9u l=12.9u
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
