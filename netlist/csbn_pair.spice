.subckt csbn_pair vdd vss vc vref vbp vbn vcasn up dn rlen=57u
* TAILS
XMta sa vbp vdd vdd sg13_hv_pmos w=10u l=8u    ; half of I_t, long for matching and output resistance
XMtb sb vbp vdd vdd sg13_hv_pmos w=10u l=8u

* DEGENERATED PAIR
* The width of the transition is I_t times rdeg plus about 4 n UT, so the
* devices are wide and sit in weak inversion to keep the MOS part small.
XMa fa vc sa vdd sg13_hv_pmos w=80u l=0.5u ng=8   ; weak inversion at 2.5 uA
XMb fb vref sb vdd sg13_hv_pmos w=80u l=0.5u ng=8
XRdeg sa sb vss rppd w=0.5u l={rlen}              ; sets the interval width with the tail

* FOLD
XMfa fa vbn vss vss sg13_hv_nmos w=10u l=2u      ; sinks I_t, matched to the tails
XMfb fb vbn vss vss sg13_hv_nmos w=10u l=2u
XMca up vcasn fa vss sg13_hv_nmos w=10u l=1u     ; up carries I_t s, rises with vc
XMcb dn vcasn fb vss sg13_hv_nmos w=10u l=1u     ; dn carries I_t (1 - s)
.ends csbn_pair
