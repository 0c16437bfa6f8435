.subckt tia_core vdd vss in in_amp ca_in g1 g2 b1 b2 b3 b4 b5 vcn1 vcn2 vcn3 vcn4 vcn5 vcp1 vcp2 vcp3 vcp4 vcp5
* LEVEL SHIFT
* Each coupling capacitor is drawn as four 18.25 um units, the area of one
* 36.5 um square (2 pF, ten times Cgs of M1 and three times Cgs of M2).
XC1_1 in_amp g1 cap_cmim w=18.25u l=18.25u
XC1_2 in_amp g1 cap_cmim w=18.25u l=18.25u
XC1_3 in_amp g1 cap_cmim w=18.25u l=18.25u
XC1_4 in_amp g1 cap_cmim w=18.25u l=18.25u
XC2_1 in_amp g2 cap_cmim w=18.25u l=18.25u
XC2_2 in_amp g2 cap_cmim w=18.25u l=18.25u
XC2_3 in_amp g2 cap_cmim w=18.25u l=18.25u
XC2_4 in_amp g2 cap_cmim w=18.25u l=18.25u

* INVERTER
XM1 dn g1 vss vss sg13_hv_nmos w=96u l=0.5u ng=12  ; gm/Id 17 to 12 over 44 to 161 uA
XM2 dp g2 vdd vdd sg13_hv_pmos w=240u l=0.5u ng=24 ; gm/Id about 14, equal current to M1

* STEERING ARRAYS
* Each device runs at the density of its CSBN diode at I0 = 100 uA, so an on
* device leaves M1 and M2 near their foot levels.
XMn1 b1 vcn1 dn vss sg13_hv_nmos w=40u l=1u ng=4
XMn2 b2 vcn2 dn vss sg13_hv_nmos w=40u l=1u ng=4
XMn3 b3 vcn3 dn vss sg13_hv_nmos w=40u l=1u ng=4
XMn4 b4 vcn4 dn vss sg13_hv_nmos w=40u l=1u ng=4
XMn5 b5 vcn5 dn vss sg13_hv_nmos w=40u l=1u ng=4
XMp1 b1 vcp1 dp vdd sg13_hv_pmos w=80u l=1u ng=8
XMp2 b2 vcp2 dp vdd sg13_hv_pmos w=80u l=1u ng=8
XMp3 b3 vcp3 dp vdd sg13_hv_pmos w=80u l=1u ng=8
XMp4 b4 vcp4 dp vdd sg13_hv_pmos w=80u l=1u ng=8
XMp5 b5 vcp5 dp vdd sg13_hv_pmos w=80u l=1u ng=8

* DIVIDERS
* Unit capacitors shrink toward the high-gain dividers, which only see
* signals that have already decayed.
* divider 1: 11 : 3 units of 100 fF
XCin1_1 b1 in cap_cmim w=8.16u l=8.16u
XCin1_2 b1 in cap_cmim w=8.16u l=8.16u
XCin1_3 b1 in cap_cmim w=8.16u l=8.16u
XCin1_4 b1 in cap_cmim w=8.16u l=8.16u
XCin1_5 b1 in cap_cmim w=8.16u l=8.16u
XCin1_6 b1 in cap_cmim w=8.16u l=8.16u
XCin1_7 b1 in cap_cmim w=8.16u l=8.16u
XCin1_8 b1 in cap_cmim w=8.16u l=8.16u
XCin1_9 b1 in cap_cmim w=8.16u l=8.16u
XCin1_10 b1 in cap_cmim w=8.16u l=8.16u
XCin1_11 b1 in cap_cmim w=8.16u l=8.16u
XCout1_1 b1 ca_in cap_cmim w=8.16u l=8.16u
XCout1_2 b1 ca_in cap_cmim w=8.16u l=8.16u
XCout1_3 b1 ca_in cap_cmim w=8.16u l=8.16u

* divider 2: 9 : 5 units of 80 fF
XCin2_1 b2 in cap_cmim w=7.3u l=7.3u
XCin2_2 b2 in cap_cmim w=7.3u l=7.3u
XCin2_3 b2 in cap_cmim w=7.3u l=7.3u
XCin2_4 b2 in cap_cmim w=7.3u l=7.3u
XCin2_5 b2 in cap_cmim w=7.3u l=7.3u
XCin2_6 b2 in cap_cmim w=7.3u l=7.3u
XCin2_7 b2 in cap_cmim w=7.3u l=7.3u
XCin2_8 b2 in cap_cmim w=7.3u l=7.3u
XCin2_9 b2 in cap_cmim w=7.3u l=7.3u
XCout2_1 b2 ca_in cap_cmim w=7.3u l=7.3u
XCout2_2 b2 ca_in cap_cmim w=7.3u l=7.3u
XCout2_3 b2 ca_in cap_cmim w=7.3u l=7.3u
XCout2_4 b2 ca_in cap_cmim w=7.3u l=7.3u
XCout2_5 b2 ca_in cap_cmim w=7.3u l=7.3u

* divider 3: 7 : 7 units of 64 fF
XCin3_1 b3 in cap_cmim w=6.53u l=6.53u
XCin3_2 b3 in cap_cmim w=6.53u l=6.53u
XCin3_3 b3 in cap_cmim w=6.53u l=6.53u
XCin3_4 b3 in cap_cmim w=6.53u l=6.53u
XCin3_5 b3 in cap_cmim w=6.53u l=6.53u
XCin3_6 b3 in cap_cmim w=6.53u l=6.53u
XCin3_7 b3 in cap_cmim w=6.53u l=6.53u
XCout3_1 b3 ca_in cap_cmim w=6.53u l=6.53u
XCout3_2 b3 ca_in cap_cmim w=6.53u l=6.53u
XCout3_3 b3 ca_in cap_cmim w=6.53u l=6.53u
XCout3_4 b3 ca_in cap_cmim w=6.53u l=6.53u
XCout3_5 b3 ca_in cap_cmim w=6.53u l=6.53u
XCout3_6 b3 ca_in cap_cmim w=6.53u l=6.53u
XCout3_7 b3 ca_in cap_cmim w=6.53u l=6.53u

* divider 4: 5 : 9 units of 51 fF
XCin4_1 b4 in cap_cmim w=5.83u l=5.83u
XCin4_2 b4 in cap_cmim w=5.83u l=5.83u
XCin4_3 b4 in cap_cmim w=5.83u l=5.83u
XCin4_4 b4 in cap_cmim w=5.83u l=5.83u
XCin4_5 b4 in cap_cmim w=5.83u l=5.83u
XCout4_1 b4 ca_in cap_cmim w=5.83u l=5.83u
XCout4_2 b4 ca_in cap_cmim w=5.83u l=5.83u
XCout4_3 b4 ca_in cap_cmim w=5.83u l=5.83u
XCout4_4 b4 ca_in cap_cmim w=5.83u l=5.83u
XCout4_5 b4 ca_in cap_cmim w=5.83u l=5.83u
XCout4_6 b4 ca_in cap_cmim w=5.83u l=5.83u
XCout4_7 b4 ca_in cap_cmim w=5.83u l=5.83u
XCout4_8 b4 ca_in cap_cmim w=5.83u l=5.83u
XCout4_9 b4 ca_in cap_cmim w=5.83u l=5.83u

* divider 5: 3 : 11 units of 41 fF
XCin5_1 b5 in cap_cmim w=5.23u l=5.23u
XCin5_2 b5 in cap_cmim w=5.23u l=5.23u
XCin5_3 b5 in cap_cmim w=5.23u l=5.23u
XCout5_1 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_2 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_3 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_4 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_5 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_6 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_7 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_8 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_9 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_10 b5 ca_in cap_cmim w=5.23u l=5.23u
XCout5_11 b5 ca_in cap_cmim w=5.23u l=5.23u
.ends tia_core
