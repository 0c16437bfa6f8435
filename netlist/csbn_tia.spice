.subckt csbn_tia vdd vss vc vref1 vref2 vref3 vref4 ispan i0c vfoot_n vfoot_p vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5
* PAIR BIAS
XMsp ispan ispan vdd vdd sg13_hv_pmos w=20u l=8u ng=2    ; ladder sinks I_span here, pair 1 tail is I_span
XMsn nbias ispan vdd vdd sg13_hv_pmos w=0.5u l=8u          ; about I_span/40 for the floor reference
XMnb nbias nbias vss vss sg13_hv_nmos w=40u l=1u ng=4    ; floor reference at low density
XMsc ncas ispan vdd vdd sg13_hv_pmos w=4u l=8u        ; I_span/5, enough for a cascode gate
XMnc ncas ncas vss vss sg13_hv_nmos w=1u l=10u      ; cascode gate near 1.0 V

* STEERING CASCADE
* The up current of pair k is the tail of pair k+1 and its dn current is line
* k, so line k carries I_t s(k-1) (1 - s(k)) with no subtraction. The pair
* floors keep every tail and line above leakage at the gain ends.
Xp1 vdd vss vc vref1 ispan nbias ncas tail2 q1 csbn_pair rlen=65u   ; outer interval, 0.228 of the span
XMt2 tail2 tail2 vdd vdd sg13_hv_pmos w=20u l=8u ng=2    ; same as the two tails of the next pair
Xp2 vdd vss vc vref2 tail2 nbias ncas tail3 q2 csbn_pair rlen=52u   ; inner interval, 0.215 of the span
XMt3 tail3 tail3 vdd vdd sg13_hv_pmos w=20u l=8u ng=2
Xp3 vdd vss vc vref3 tail3 nbias ncas tail4 q3 csbn_pair rlen=52u
XMt4 tail4 tail4 vdd vdd sg13_hv_pmos w=20u l=8u ng=2
Xp4 vdd vss vc vref4 tail4 nbias ncas q5 q4 csbn_pair rlen=65u

* CASCADE FRACTIONS
* Each cascade line is copied into a weak-inversion diode on vfoot_n.
XMq1 q1 q1 vfoot_p vdd sg13_hv_pmos w=8u l=2u        ; long for matching, see PMOS LINES
XMq2 q2 q2 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMq3 q3 q3 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMq4 q4 q4 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMq5 q5 q5 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMh1 w1 q1 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMh2 w2 q2 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMh3 w3 q3 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMh4 w4 q4 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMh5 w5 q5 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMw1 w1 w1 vfoot_n vss sg13_hv_nmos w=80u l=1u ng=8   ; 0.05 uA a square at most
XMw2 w2 w2 vfoot_n vss sg13_hv_nmos w=80u l=1u ng=8
XMw3 w3 w3 vfoot_n vss sg13_hv_nmos w=80u l=1u ng=8
XMw4 w4 w4 vfoot_n vss sg13_hv_nmos w=80u l=1u ng=8
XMw5 w5 w5 vfoot_n vss sg13_hv_nmos w=80u l=1u ng=8

* I0 ARRAYS
* Two equal arrays of five NMOS devices share I0/10 from dynbias by the
* cascade's fractions. In weak inversion the split does not depend on the
* tail, so every line below scales with I0 while the pair tails, and the
* transition widths, stay fixed. Each array's I0/20 runs from 0.54 to 1.96
* times the diode current over the plateaus. Array a makes the PMOS lines and
* array b the NMOS lines, side by side, so neither line is copied from the
* other after its filter.
XMa1 vpr1 w1 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMa2 vpr2 w2 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMa3 vpr3 w3 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMa4 vpr4 w4 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMa5 vpr5 w5 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMb1 vps1 w1 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMb2 vps2 w2 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMb3 vps3 w3 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMb4 vps4 w4 i0c vss sg13_hv_nmos w=80u l=1u ng=8
XMb5 vps5 w5 i0c vss sg13_hv_nmos w=80u l=1u ng=8

* PMOS LINES
* Diodes at the density of the PMOS steering devices (80 um at I0), each on
* 6.9 kohm of rppd. A plain diode makes the steering devices copy the current
* ratio of the I0 arrays, and in moderate inversion their gm ratio, which sets
* the 10 MHz share, then moves with I0. The resistor adds gate drive in
* proportion to the line current, so the current ratio spreads as I0 rises and
* the gm ratio stays put between the I0 plateaus.
*
* Every line diode, copy and resistor from here to the filters, and the
* cascade copies above, has four times the area that its W/L needs. A few mV
* of error between an NMOS and a PMOS line leaves about 1 uA in the branch
* node, which only its sense resistor and the steering devices' output
* resistance hold, so at 3.0 V and -10 C the node can reach triode.
XMdp1 vpr1 vpr1 sp1 vdd sg13_hv_pmos w=8u l=2u   ; W/L a twentieth of XMp in tia_core, for its share of I0/20
XMdp2 vpr2 vpr2 sp2 vdd sg13_hv_pmos w=8u l=2u
XMdp3 vpr3 vpr3 sp3 vdd sg13_hv_pmos w=8u l=2u
XMdp4 vpr4 vpr4 sp4 vdd sg13_hv_pmos w=8u l=2u
XMdp5 vpr5 vpr5 sp5 vdd sg13_hv_pmos w=8u l=2u
XRsp1 vfoot_p sp1 vss rppd w=1u l=26.4u      ; 6.9 kohm, 55 mV at the highest I0 plateau
XRsp2 vfoot_p sp2 vss rppd w=1u l=26.4u
XRsp3 vfoot_p sp3 vss rppd w=1u l=26.4u
XRsp4 vfoot_p sp4 vss rppd w=1u l=26.4u
XRsp5 vfoot_p sp5 vss rppd w=1u l=26.4u

* NMOS LINES
* Array b's currents are turned by diodes and copies into diodes at the
* density of the NMOS steering devices (40 um at I0), on the same source
* resistors as the PMOS lines.
XMds1 vps1 vps1 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMds2 vps2 vps2 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMds3 vps3 vps3 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMds4 vps4 vps4 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMds5 vps5 vps5 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMc1 vnr1 vps1 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMc2 vnr2 vps2 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMc3 vnr3 vps3 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMc4 vnr4 vps4 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMc5 vnr5 vps5 vfoot_p vdd sg13_hv_pmos w=8u l=2u
XMdn1 vnr1 vnr1 sn1 vss sg13_hv_nmos w=4u l=2u   ; W/L a twentieth of XMn in tia_core, for its share of I0/20
XMdn2 vnr2 vnr2 sn2 vss sg13_hv_nmos w=4u l=2u
XMdn3 vnr3 vnr3 sn3 vss sg13_hv_nmos w=4u l=2u
XMdn4 vnr4 vnr4 sn4 vss sg13_hv_nmos w=4u l=2u
XMdn5 vnr5 vnr5 sn5 vss sg13_hv_nmos w=4u l=2u
XRsn1 sn1 vfoot_n vss rppd w=1u l=26.4u      ; 6.9 kohm, as the PMOS lines
XRsn2 sn2 vfoot_n vss rppd w=1u l=26.4u
XRsn3 sn3 vfoot_n vss rppd w=1u l=26.4u
XRsn4 sn4 vfoot_n vss rppd w=1u l=26.4u
XRsn5 sn5 vfoot_n vss rppd w=1u l=26.4u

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
