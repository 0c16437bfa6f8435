.subckt outbuf vdd vss ca_out vrl ibias out

* LOAD
XRL ca_out vrl vss rppd w=0.5u l=52u                   ; 27 kohm

* BIAS
XMib ibias ibias vdd vdd sg13_hv_pmos w=2.5u l=2u      ; carries the 2.5 uA IREF copy
XMrp vnb ibias vdd vdd sg13_hv_pmos w=10u l=2u         ; 10 uA
XMrn vnb vnb vss vss sg13_hv_nmos w=8u l=1u            ; a tenth of the sink
XRiso vnb vng vss rppd w=0.5u l=96u                    ; 50 kohm, lets the sink gate follow Cff above 2.5 MHz

* FOLLOWER
* The drain current of XMf is sensed in XRd and fed to the sink gate, so
* the sink takes over most of the 2 pF charging current and XMf runs at
* a nearly constant current, which removes most of its second harmonic.
XRd vdd fd vss rppd w=2u l=7.7u                         ; 1 kohm, 0.1 V drop
XMf fd ca_out out vss sg13_hv_nmos w=20u l=0.5u ng=4   ; gm near 0.95 mS at 100 uA
XCff fd vng cap_cmim w=26u l=26u                        ; 1 pF, four times the sink gate
XMs out vng vss vss sg13_hv_nmos w=78u l=1u ng=8       ; 100 uA, wide for headroom at ss_cold

Cwire_out out vss 20f                                  ; estimated line to the pad
.ends outbuf
