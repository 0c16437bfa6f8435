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

* OUTPUT MIRRORS
* Unfolded, so no output is a difference of two currents and none can clip.
XMda fa fa vss vss sg13_hv_nmos w=20u l=4u ng=2   ; 80 um2 for about 1% matching, small enough for an idle side to follow a ramp
XMdb fb fb vss vss sg13_hv_nmos w=20u l=4u ng=2
XMoa na fa vss vss sg13_hv_nmos w=20u l=4u ng=2
XMob nb fb vss vss sg13_hv_nmos w=20u l=4u ng=2
XMca dn vcasn na vss sg13_hv_nmos w=10u l=1u      ; dn carries I_t (1 - s), falls with vc
XMcb up vcasn nb vss sg13_hv_nmos w=10u l=1u      ; up carries I_t s, rises with vc

* FLOORS
* A fully steered output still sinks about 0.025% of I_span from vbn, so the
* line or tail it feeds is never set by leakage alone.
XMfa dn vbn vss vss sg13_hv_nmos w=0.5u l=10u
XMfb up vbn vss vss sg13_hv_nmos w=0.5u l=10u
.ends csbn_pair
