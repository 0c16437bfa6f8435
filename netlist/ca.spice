* Class-AB current amplifier with four steered unit branches.
.subckt ca vdd vss ca_in ca_sense ca_out ibias vcpa1 vcpa2 vcpa3 vcpa4 vcpb1 vcpb2 vcpb3 vcpb4
+ vcna1 vcna2 vcna3 vcna4 vcnb1 vcnb2 vcnb3 vcnb4

* BIAS
XMib ibias ibias vdd vdd sg13_hv_pmos w=10u l=2u        ; carries the 10 uA IREF copy
XMnrp vnr ibias vdd vdd sg13_hv_pmos w=2u l=2u          ; 2 uA
XMnr vnr vnr vss vss sg13_hv_nmos w=2u l=2u             ; NMOS reference for the booster tail
XMcsp vcas ibias vdd vdd sg13_hv_pmos w=1u l=2u         ; 1 uA
XMcs vcas vcas cunit vss sg13_hv_nmos w=1u l=0.5u       ; output cascode density at 20 uA
XMcu cunit cunit vss vss sg13_hv_nmos w=0.5u l=1.5u     ; unit density at 4 uA

* CLASS-AB INPUT
* Both common-gate devices carry I_cg (15 uA) into the diode-connected
* input sides, so the mirror gates sit outside the loop and ca_in gets the
* devices' own gm as damping. The replica sets I_cg near seven times its current.
XMcn vgp vgcn ca_in vss sg13_hv_nmos w=14u l=0.5u ng=2     ; gm/Id near 15
XMcp vgn vgcp ca_in ca_in sg13_hv_pmos w=22u l=0.5u ng=2   ; own well, no body effect
XMrpp vref ibias vdd vdd sg13_hv_pmos w=5u l=2u            ; 5 uA
XMrpa vgpa vgpa vref vref sg13_hv_pmos w=8.6u l=1u         ; 2.5 uA, long for matching
XRra vgpa vss vss rppd w=0.5u l=420u                        ; 0.55 V, so XMcp keeps its Vds above the gate line
XMrpb vgpb vgpa vref vref sg13_hv_pmos w=8.6u l=1u
XRrb vgpb vss vss rppd w=0.5u l=420u
* XMcp's gate bias comes from the copy, not from the diode that sets the
* booster reference. Tied to the diode, the 1 Mohm path fed the booster's
* own output back into its reference with a loop gain near 0.7.
XMbp vgpb vdd vgcp vss sg13_hv_nmos w=0.5u l=60u           ; about 0.8 Mohm in triode, well above the booster load
XCdc vgcn vgcp cap_cmim w=26u l=26u                         ; 1 pF level shift between the two gates

* BOOSTER
XRf vref vreff vss rppd w=0.5u l=190u                       ; filters the reference noise
XCf vreff vss cap_cmim w=26u l=26u
XMbt btail vnr vss vss sg13_hv_nmos w=16u l=2u              ; 16 uA
XMb1 vgcn ca_sense btail vss sg13_hv_nmos w=24u l=1u        ; weak inversion, large because its offset moves I_cg
XMb2 bdio vreff btail vss sg13_hv_nmos w=24u l=1u
XMbl1 bdio bdio vdd vdd sg13_hv_pmos w=10u l=1u
XMbl2 vgcn bdio vdd vdd sg13_hv_pmos w=10u l=1u
XRz vgcn bz vss rppd w=0.5u l=38u                           ; 20 kohm, proportional gain near 3
XCc bz vss cap_cmim w=12u l=12u                             ; zero near 37 MHz

* FIXED INPUT BRANCH
* The series devices take both gate lines of unit 2, so together they are
* always on and put these units' drains where the steered units' drains sit.
XMni1 ni vgn vss vss sg13_hv_nmos w=4u l=1.5u
XMni2 ni vgn vss vss sg13_hv_nmos w=4u l=1.5u
XMnia vgn vcna2 ni vss sg13_hv_nmos w=20u l=1u ng=2
XMnib vgn vcnb2 ni vss sg13_hv_nmos w=20u l=1u ng=2
XMpi1 pi vgp vdd vdd sg13_hv_pmos w=4u l=0.7u
XMpi2 pi vgp vdd vdd sg13_hv_pmos w=4u l=0.7u
XMpia vgp vcpa2 pi vdd sg13_hv_pmos w=22u l=0.5u ng=2
XMpib vgp vcpb2 pi vdd sg13_hv_pmos w=22u l=0.5u ng=2

* FIXED OUTPUT BRANCH
XMno1 no vgn vss vss sg13_hv_nmos w=4u l=1.5u
XMno2 no vgn vss vss sg13_hv_nmos w=4u l=1.5u
XMnoa bn vcna2 no vss sg13_hv_nmos w=20u l=1u ng=2
XMnob bn vcnb2 no vss sg13_hv_nmos w=20u l=1u ng=2
XMpo1 po vgp vdd vdd sg13_hv_pmos w=4u l=0.7u
XMpo2 po vgp vdd vdd sg13_hv_pmos w=4u l=0.7u
XMpoa ca_out vcpa2 po vdd sg13_hv_pmos w=22u l=0.5u ng=2
XMpob ca_out vcpb2 po vdd sg13_hv_pmos w=22u l=0.5u ng=2

* STEERED UNITS
* Unit sizes trade matching against the gate-line poles.
XMnu1 nu1 vgn vss vss sg13_hv_nmos w=4u l=1.5u
XMna1 vgn vcna1 nu1 vss sg13_hv_nmos w=10u l=1u ng=2
XMnb1 bn vcnb1 nu1 vss sg13_hv_nmos w=10u l=1u ng=2
XMpu1 pu1 vgp vdd vdd sg13_hv_pmos w=4u l=0.7u
XMpa1 vgp vcpa1 pu1 vdd sg13_hv_pmos w=11u l=0.5u ng=2
XMpb1 ca_out vcpb1 pu1 vdd sg13_hv_pmos w=11u l=0.5u ng=2

XMnu2 nu2 vgn vss vss sg13_hv_nmos w=4u l=1.5u
XMna2 vgn vcna2 nu2 vss sg13_hv_nmos w=10u l=1u ng=2
XMnb2 bn vcnb2 nu2 vss sg13_hv_nmos w=10u l=1u ng=2
XMpu2 pu2 vgp vdd vdd sg13_hv_pmos w=4u l=0.7u
XMpa2 vgp vcpa2 pu2 vdd sg13_hv_pmos w=11u l=0.5u ng=2
XMpb2 ca_out vcpb2 pu2 vdd sg13_hv_pmos w=11u l=0.5u ng=2

XMnu3 nu3 vgn vss vss sg13_hv_nmos w=4u l=1.5u
XMna3 vgn vcna3 nu3 vss sg13_hv_nmos w=10u l=1u ng=2
XMnb3 bn vcnb3 nu3 vss sg13_hv_nmos w=10u l=1u ng=2
XMpu3 pu3 vgp vdd vdd sg13_hv_pmos w=4u l=0.7u
XMpa3 vgp vcpa3 pu3 vdd sg13_hv_pmos w=11u l=0.5u ng=2
XMpb3 ca_out vcpb3 pu3 vdd sg13_hv_pmos w=11u l=0.5u ng=2

XMnu4 nu4 vgn vss vss sg13_hv_nmos w=4u l=1.5u
XMna4 vgn vcna4 nu4 vss sg13_hv_nmos w=10u l=1u ng=2
XMnb4 bn vcnb4 nu4 vss sg13_hv_nmos w=10u l=1u ng=2
XMpu4 pu4 vgp vdd vdd sg13_hv_pmos w=4u l=0.7u
XMpa4 vgp vcpa4 pu4 vdd sg13_hv_pmos w=11u l=0.5u ng=2
XMpb4 ca_out vcpb4 pu4 vdd sg13_hv_pmos w=11u l=0.5u ng=2

* NMOS OUTPUT CASCODE
* Holds the b drains near the gate line, where the a drains sit, because the
* 1 um NMOS steering devices move 25% between 0.4 and 1.65 V of Vds.
XMco ca_out vcas bn vss sg13_hv_nmos w=20u l=0.5u ng=2

Cwire_vgn vgn vss 10f         ; gate line across eight units
Cwire_vgp vgp vss 10f
Cwire_caout ca_out vss 10f    ; output line to the follower
.ends ca
