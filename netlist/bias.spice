.subckt bias vdd vss iref ib_ladder ib_dynbias ib_tia ib_csbn_ca ib_ca ib_outbuf vfoot_n vfoot_n_sense vfoot_p vfoot_p_sense vcm vrl vrl_sense

* REFERENCE INPUT
* iref is the drain of a cascoded diode, so every NMOS copy below sees the same bottom Vds.
XMN_REF    ref_mid iref vss vss sg13_hv_nmos w=10u l=2u        ; 2 uA/sq at 10 uA, long L for matching
XMN_REFC   iref vcasn ref_mid vss sg13_hv_nmos w=10u l=0.5u    ; cascode, 0.5 uA/sq keeps Vdsat near 0.15 V

* CASCODE BIAS
XMP_CAS    vcasn pbias vdd vdd sg13_hv_pmos w=0.35u l=0.5u     ; about 0.75 uA feed
XMN_CAS    vcasn vcasn vss vss sg13_hv_nmos w=0.5u l=8u        ; strong inversion puts vcasn one cascode Vgs plus about 0.35 V up

* CURRENT OUTPUTS
XMN_LAD    lad_mid iref vss vss sg13_hv_nmos w=10u l=2u        ; 1:1 copy of the input device
XMN_LADC   ib_ladder vcasn lad_mid vss sg13_hv_nmos w=10u l=0.5u ; cascode as at the input
XMN_DYN    dyn_mid iref vss vss sg13_hv_nmos w=10u l=2u        ; 1:1 copy
XMN_DYNC   ib_dynbias vcasn dyn_mid vss sg13_hv_nmos w=10u l=0.5u ; cascode
XMN_TIA    tia_mid iref vss vss sg13_hv_nmos w=2.5u l=2u       ; 2.5 uA, a quarter, the common-mode amplifier mirrors it up
XMN_TIAC   ib_tia vcasn tia_mid vss sg13_hv_nmos w=2.5u l=0.5u ; cascode
XMN_CSC    csc_mid iref vss vss sg13_hv_nmos w=2.5u l=2u       ; 2.5 uA, csbn_ca only makes its cascode bias from it
XMN_CSCC   ib_csbn_ca vcasn csc_mid vss sg13_hv_nmos w=2.5u l=0.5u ; cascode
XMN_CA     ca_mid iref vss vss sg13_hv_nmos w=10u l=2u         ; 1:1 copy
XMN_CAC    ib_ca vcasn ca_mid vss sg13_hv_nmos w=10u l=0.5u    ; cascode
XMN_OUT    out_mid iref vss vss sg13_hv_nmos w=2.5u l=2u       ; 2.5 uA, a quarter
XMN_OUTC   ib_outbuf vcasn out_mid vss sg13_hv_nmos w=2.5u l=0.5u ; cascode
Cwire_ib_ladder ib_ladder vss 30f                              ; estimated routing to the ladder
Cwire_ib_dynbias ib_dynbias vss 30f                            ; estimated routing
Cwire_ib_tia ib_tia vss 30f                                    ; estimated routing
Cwire_ib_csbn_ca ib_csbn_ca vss 30f                            ; estimated routing
Cwire_ib_ca ib_ca vss 30f                                      ; estimated routing
Cwire_ib_outbuf ib_outbuf vss 30f                              ; estimated routing

* PMOS BIAS
* Not cascoded, so pbias follows iref alone and the cascode bias above is not
* a self-biased loop with a second, zero-current state.
XMN_PB     pbias iref vss vss sg13_hv_nmos w=1.5u l=2u         ; 1.5 uA
XMP_PB     pbias pbias vdd vdd sg13_hv_pmos w=1u l=0.5u        ; diode at 3 uA/sq, the density of every PMOS copy

* REFERENCE STRING
* Half of each foot level comes from vdd through the divider and half from 1.5 uA through the end
* resistors. The two halves move oppositely at the ss_cold and ff_hot corners (supply against rppd).
XMP_INJ    inj_mid pbias vdd vdd sg13_hv_pmos w=1u l=0.5u      ; 1.5 uA into ref_n, same device as the diode
XMP_INJC   ref_n vcm inj_mid vdd sg13_hv_pmos w=2u l=0.5u      ; cascode on vcm holds the source device near the diode Vds
XMN_SNK    snk_mid iref vss vss sg13_hv_nmos w=1.5u l=2u       ; 1.5 uA out of ref_p
XMN_SNKC   ref_p vcasn snk_mid vss sg13_hv_nmos w=1.5u l=0.5u  ; cascode
XR_STR1    ref_n vss vss rppd w=0.5u l=63.4u b=3               ; 4 of 76 units of 32.3 kohm
XR_STR2    vcm ref_n vss rppd w=0.5u l=63.4u b=33              ; 34 units, vcm at the middle
XR_STR3    ref_rl vcm vss rppd w=0.5u l=63.4u b=8              ; 9 units, ref_rl at unit 47
XR_STR4    ref_p ref_rl vss rppd w=0.5u l=63.4u b=24           ; 25 units
XR_STR5    vdd ref_p vss rppd w=0.5u l=63.4u b=3               ; 4 units
XC_REFN    ref_n vss cap_cmim w=20u l=20u                      ; 0.6 pF filter
XC_REFP    ref_p vdd cap_cmim w=20u l=20u                      ; 0.6 pF filter to vdd, the level tracks vdd
XC_VCM     vcm vss cap_cmim w=36u l=36u                        ; 2 pF holds vcm against gate kicks
Cwire_vcm  vcm vss 50f                                         ; estimated routing to the TIA

* FOOT LEVEL N
XMP_FNT    fn_tail pbias vdd vdd sg13_hv_pmos w=0.35u l=0.5u   ; about 0.75 uA tail
XMP_FN1    fn_diode vfoot_n_sense fn_tail vdd sg13_hv_pmos w=10u l=1u ; weak inversion, PMOS pair works at 0.35 V input
XMP_FN2    fn_gate ref_n fn_tail vdd sg13_hv_pmos w=10u l=1u   ; pair
XMN_FN3    fn_diode fn_diode vss vss sg13_hv_nmos w=2u l=2u    ; mirror load
XMN_FN4    fn_gate fn_diode vss vss sg13_hv_nmos w=2u l=2u     ; mirror load
XMN_FNS    vfoot_n fn_gate vss vss sg13_hv_nmos w=40u l=0.5u ng=4 ; sinks 90 uA with Vds 0.35 V
XC_FNM     vfoot_n fn_comp cap_cmim w=30u l=30u                ; 1.35 pF Miller capacitor
XR_FNZ     fn_comp fn_gate vss rppd w=0.5u l=10u               ; 5 kohm moves the Miller zero into the left half-plane
XC_FND     vfoot_n vss cap_cmim w=40u l=40u                    ; 2.4 pF decoupling
Cwire_vfoot_n vfoot_n vss 100f                                 ; estimated routing to both steering networks
Cwire_vfoot_n_sense vfoot_n_sense vss 20f                      ; estimated routing

* FOOT LEVEL P
XMN_FPT    fp_tail iref vss vss sg13_hv_nmos w=0.5u l=2u       ; about 0.7 uA tail
XMN_FP1    fp_diode vfoot_p_sense fp_tail vss sg13_hv_nmos w=10u l=1u ; NMOS pair works near vdd
XMN_FP2    fp_gate ref_p fp_tail vss sg13_hv_nmos w=10u l=1u   ; pair
XMP_FP3    fp_diode fp_diode vdd vdd sg13_hv_pmos w=4u l=2u    ; mirror load
XMP_FP4    fp_gate fp_diode vdd vdd sg13_hv_pmos w=4u l=2u     ; mirror load
XMP_FPS    vfoot_p fp_gate vdd vdd sg13_hv_pmos w=120u l=0.5u ng=12 ; sources 81 uA with Vsd 0.35 V
XMN_FPL    fpl_mid iref vss vss sg13_hv_nmos w=1u l=2u         ; 1 uA standing current keeps the loop alive at no load
XMN_FPLC   vfoot_p vcasn fpl_mid vss sg13_hv_nmos w=1u l=0.5u  ; cascode
XC_FPM     vfoot_p fp_comp cap_cmim w=42u l=42u                ; 2.6 pF Miller capacitor, light load sets it
XR_FPZ     fp_comp fp_gate vss rppd w=0.5u l=120u              ; 60 kohm, above 1/gm of the source device at no load
XC_FPD     vfoot_p vdd cap_cmim w=40u l=40u                    ; 2.4 pF decoupling to vdd
Cwire_vfoot_p vfoot_p vss 100f                                 ; estimated routing to both steering networks
Cwire_vfoot_p_sense vfoot_p_sense vss 20f                      ; estimated routing

* RL RETURN
* The OTA tail stands on vfoot_n, so its 9 uA is the standing current of the foot n buffer.
* The pull-up is driven directly and the shunt through XC_RLA, so the output keeps the gm of the
* standing shunt at every load.
XMP_RLT0   rlt_bias pbias vdd vdd sg13_hv_pmos w=1u l=0.5u     ; 1.5 uA
XMN_RLT0   rlt_bias rlt_bias vfoot_n vss sg13_hv_nmos w=2u l=2u ; tail reference on vfoot_n, wide enough to avoid narrow-width shifts
XMN_RLT    rl_tail rlt_bias vfoot_n vss sg13_hv_nmos w=12u l=2u ng=2 ; 9 uA tail, six times the reference
XMN_RL1    rl_diode vrl_sense rl_tail vss sg13_hv_nmos w=10u l=0.5u ; 0.23 uA/sq, gm/Id near 20
XMN_RL2    rl_gate ref_rl rl_tail vss sg13_hv_nmos w=10u l=0.5u ; pair
XMP_RL3    rl_diode rl_diode vdd vdd sg13_hv_pmos w=4u l=1u    ; mirror load
XMP_RL4    rl_gate rl_diode vdd vdd sg13_hv_pmos w=4u l=1u     ; mirror load
XR_RLL     rl_gate rl_lead vss rppd w=0.5u l=88u               ; 45 kohm sets the stage gain near 3 above 1 MHz
XC_RLL     rl_lead vdd cap_cmim w=36u l=36u                    ; 2 pF, lead-lag zero near 1.8 MHz
XMP_RLU    vrl rl_gate vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2  ; pull-up, 8 to 68 uA
XMP_RLB    rlb_in pbias vdd vdd sg13_hv_pmos w=0.35u l=0.5u    ; about 0.75 uA
XMN_RLB    rlb_in rlb_in vss vss sg13_hv_nmos w=0.35u l=0.5u   ; shunt bias diode
XMN_RLS    vrl rl_shunt vss vss sg13_hv_nmos w=17.2u l=0.5u ng=2 ; 38 uA standing shunt, 30 uA of it can come from the load
XC_RLA     rl_gate rl_shunt cap_cmim w=14u l=14u               ; 0.3 pF couples the shunt into the loop above about 0.5 MHz
XR_RLB     rlb_in rl_shunt vss rhigh w=0.5u l=155u b=1         ; about 1 Mohm DC bias for the shunt gate
XC_RLD1    vrl vss cap_cmim w=40.8u l=40.8u                    ; 2.5 pF, four units give the 10 pF decoupling
XC_RLD2    vrl vss cap_cmim w=40.8u l=40.8u                    ; 2.5 pF
XC_RLD3    vrl vss cap_cmim w=40.8u l=40.8u                    ; 2.5 pF
XC_RLD4    vrl vss cap_cmim w=40.8u l=40.8u                    ; 2.5 pF
Cwire_vrl  vrl vss 50f                                         ; estimated routing to the output buffer
Cwire_vrl_sense vrl_sense vss 20f                              ; estimated routing
.ends bias
