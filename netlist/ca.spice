.subckt ca vdd vss ca_in ca_sense ca_out ibias vcpa1 vcpa2 vcpa3 vcpa4 vcpb1 vcpb2 vcpb3 vcpb4
+ vcna1 vcna2 vcna3 vcna4 vcnb1 vcnb2 vcnb3 vcnb4

* BIAS
XMib ibias ibias vdd vdd sg13_hv_pmos w=10u l=2u        ; bias block sinks 10 uA here
XMnrp vnr ibias vdd vdd sg13_hv_pmos w=2u l=2u          ; 2 uA
XMnr vnr vnr vss vss sg13_hv_nmos w=2u l=2u             ; reference for the booster tail
XMcsp vcas ibias vdd vdd sg13_hv_pmos w=1u l=2u         ; 1 uA
XMcs vcas vcas cunit vss sg13_hv_nmos w=1u l=0.5u       ; output cascode density at 20 uA
XMcu cunit cunit vss vss sg13_hv_nmos w=0.5u l=1.5u     ; unit density at 8 uA, so bn sits near vgn

* CLASS-AB INPUT
* Both common-gate devices carry I_cg (about 18 uA) into the diode-connected
* input sides. The mirror gates then lie outside the loop, and the devices'
* own gm damps ca_in. I_cg is about seven times the replica current.
XMcn vgp vgcn ca_in vss sg13_hv_nmos w=14u l=0.5u ng=2     ; gm/Id near 15 at I_cg
XMcp vgn vgcp ca_in ca_in sg13_hv_pmos w=22u l=0.5u ng=4   ; gm/Id near 10, own well so no body effect
XMrpp vref ibias vdd vdd sg13_hv_pmos w=5u l=2u            ; 5 uA for both replicas
XMrpa vgpa vgpa vref vref sg13_hv_pmos w=8.6u l=1u         ; 2.5 uA, long for matching to XMcp
XRra vgpa vss vss rppd w=0.5u l=420u                        ; 0.55 V, keeps XMcp above the gate line
XMrpb vgpb vgpa vref vref sg13_hv_pmos w=8.6u l=1u         ; copy of XMrpa
XRrb vgpb vss vss rppd w=0.5u l=420u                        ; same as XRra
* XMcp's gate bias comes from the copy, not from the diode that sets the
* booster reference. Tied to the diode, the bias path returned the booster
* output to its own reference as positive feedback below 1 MHz.
XMbp1 vgpb vdd bp1 vss sg13_hv_nmos w=0.3u l=9u            ; the four give about 0.5 Mohm, far above the booster load
XMbp2 bp1 vdd bp2 vss sg13_hv_nmos w=0.3u l=9u             ; split in four because the PCell stops at 10 um
XMbp3 bp2 vdd bp3 vss sg13_hv_nmos w=0.3u l=9u             ; one quarter
XMbp4 bp3 vdd vgcp vss sg13_hv_nmos w=0.3u l=9u            ; one quarter
XCdc vgcn vgcp cap_cmim w=18.4u l=18.4u                     ; 0.5 pF, seven times the load on vgcp

* BOOSTER
XRf vref vreff vss rppd w=0.5u l=190u                       ; 100 kohm reference filter
XCf vreff vss cap_cmim w=26u l=26u                          ; 1 pF, corner near 1.6 MHz
XMbt btail vnr vss vss sg13_hv_nmos w=16u l=2u ng=2         ; 16 uA
XMb1 vgcn ca_sense btail vss sg13_hv_nmos w=24u l=1u ng=4   ; weak inversion, large because its offset moves I_cg
XMb2 bdio vreff btail vss sg13_hv_nmos w=24u l=1u ng=4      ; matches XMb1
XMbl1 bdio bdio vdd vdd sg13_hv_pmos w=10u l=1u             ; load mirror, long for matching
XMbl2 vgcn bdio vdd vdd sg13_hv_pmos w=10u l=1u             ; matches XMbl1
XRz vgcn bz vss rppd w=0.5u l=34u                           ; 18 kohm, proportional gain near 2.5
XCc bz vss cap_cmim w=13u l=13u                             ; 0.25 pF, zero near 35 MHz

* FIXED INPUT BRANCH
* The series devices take both gate lines of unit 2, so together they are
* always on and hold these units' drains where the steered units' drains sit.
XMni1 ni vgn vss vss sg13_hv_nmos w=4u l=1.5u               ; unit
XMni2 ni vgn vss vss sg13_hv_nmos w=4u l=1.5u               ; unit
XMnia vgn vcna2 ni vss sg13_hv_nmos w=20u l=1u ng=2         ; two steering devices
XMnib vgn vcnb2 ni vss sg13_hv_nmos w=20u l=1u ng=2         ; two steering devices
XMpi1 pi vgp vdd vdd sg13_hv_pmos w=4u l=0.7u               ; unit
XMpi2 pi vgp vdd vdd sg13_hv_pmos w=4u l=0.7u               ; unit
XMpia vgp vcpa2 pi vdd sg13_hv_pmos w=22u l=0.5u ng=4       ; two steering devices
XMpib vgp vcpb2 pi vdd sg13_hv_pmos w=22u l=0.5u ng=4       ; two steering devices

* FIXED OUTPUT BRANCH
XMno1 no vgn vss vss sg13_hv_nmos w=4u l=1.5u               ; unit
XMno2 no vgn vss vss sg13_hv_nmos w=4u l=1.5u               ; unit
XMnoa bn vcna2 no vss sg13_hv_nmos w=20u l=1u ng=2          ; two steering devices
XMnob bn vcnb2 no vss sg13_hv_nmos w=20u l=1u ng=2          ; two steering devices
XMpo1 po vgp vdd vdd sg13_hv_pmos w=4u l=0.7u               ; unit
XMpo2 po vgp vdd vdd sg13_hv_pmos w=4u l=0.7u               ; unit
XMpoa ca_out vcpa2 po vdd sg13_hv_pmos w=22u l=0.5u ng=4    ; two steering devices
XMpob ca_out vcpb2 po vdd sg13_hv_pmos w=22u l=0.5u ng=4    ; two steering devices

* STEERED UNITS
* The unit current runs from I_cg/6 to I_cg/2 with VC. The units are sized
* for about 2% gm matching and a Vdsat below the 0.35 V foot at 9 uA; the
* steering devices sit near weak inversion and keep ca_out below 70 fF.
XMnu1 nu1 vgn vss vss sg13_hv_nmos w=4u l=1.5u              ; unit
XMna1 vgn vcna1 nu1 vss sg13_hv_nmos w=10u l=1u ng=2        ; steering to the input side
XMnb1 bn vcnb1 nu1 vss sg13_hv_nmos w=10u l=1u ng=2         ; steering to the output side
XMpu1 pu1 vgp vdd vdd sg13_hv_pmos w=4u l=0.7u              ; unit
XMpa1 vgp vcpa1 pu1 vdd sg13_hv_pmos w=11u l=0.5u ng=2      ; steering to the input side
XMpb1 ca_out vcpb1 pu1 vdd sg13_hv_pmos w=11u l=0.5u ng=2   ; steering to the output side

XMnu2 nu2 vgn vss vss sg13_hv_nmos w=4u l=1.5u              ; unit
XMna2 vgn vcna2 nu2 vss sg13_hv_nmos w=10u l=1u ng=2        ; steering to the input side
XMnb2 bn vcnb2 nu2 vss sg13_hv_nmos w=10u l=1u ng=2         ; steering to the output side
XMpu2 pu2 vgp vdd vdd sg13_hv_pmos w=4u l=0.7u              ; unit
XMpa2 vgp vcpa2 pu2 vdd sg13_hv_pmos w=11u l=0.5u ng=2      ; steering to the input side
XMpb2 ca_out vcpb2 pu2 vdd sg13_hv_pmos w=11u l=0.5u ng=2   ; steering to the output side

XMnu3 nu3 vgn vss vss sg13_hv_nmos w=4u l=1.5u              ; unit
XMna3 vgn vcna3 nu3 vss sg13_hv_nmos w=10u l=1u ng=2        ; steering to the input side
XMnb3 bn vcnb3 nu3 vss sg13_hv_nmos w=10u l=1u ng=2         ; steering to the output side
XMpu3 pu3 vgp vdd vdd sg13_hv_pmos w=4u l=0.7u              ; unit
XMpa3 vgp vcpa3 pu3 vdd sg13_hv_pmos w=11u l=0.5u ng=2      ; steering to the input side
XMpb3 ca_out vcpb3 pu3 vdd sg13_hv_pmos w=11u l=0.5u ng=2   ; steering to the output side

XMnu4 nu4 vgn vss vss sg13_hv_nmos w=4u l=1.5u              ; unit
XMna4 vgn vcna4 nu4 vss sg13_hv_nmos w=10u l=1u ng=2        ; steering to the input side
XMnb4 bn vcnb4 nu4 vss sg13_hv_nmos w=10u l=1u ng=2         ; steering to the output side
XMpu4 pu4 vgp vdd vdd sg13_hv_pmos w=4u l=0.7u              ; unit
XMpa4 vgp vcpa4 pu4 vdd sg13_hv_pmos w=11u l=0.5u ng=2      ; steering to the input side
XMpb4 ca_out vcpb4 pu4 vdd sg13_hv_pmos w=11u l=0.5u ng=2   ; steering to the output side

* NMOS OUTPUT CASCODE
* Holds the b drains near the gate line, where the a drains sit, because a
* 1 um NMOS steering device changes its current by 25% between 0.4 and
* 1.65 V of Vds in weak inversion. It also keeps most drain area off ca_out.
XMco ca_out vcas bn vss sg13_hv_nmos w=20u l=0.5u ng=2      ; up to 55 uA at high gain

Cwire_vgn vgn vss 10f         ; estimated gate line across eight units
Cwire_vgp vgp vss 10f         ; estimated gate line across eight units
Cwire_caout ca_out vss 10f    ; estimated line to the follower
.ends ca
