.subckt tia_bias vdd vss in g1 g2 b1 b2 b3 b4 b5 i0n i0p ibias vcm cm_avg cm_sense
* INPUT
XRin in vss vss rhigh w=0.5u l=184u               ; 500 kohm, returns the power-up kick through C1 and C2 twice as fast as 1 Mohm
Cwire_in in vss 50f                               ; estimated pad and electrode wire

* GATE BIAS
* Rg2 also carries the common-mode correction, so its pole with C2 must sit well
* above the common-mode crossing. Rg1 is raised as Rg2 is lowered, which keeps
* the two resistors' noise close to that of two 500 kohm resistors. Rg1 times C1
* is 2 us, still short enough for the gate bias to follow dynbias during a ramp.
* Where the TIA loop is open, the common-mode loop alone crosses near 1.1 to
* 1.5 MHz, past that pole, and XCrg2 gives it a zero near 3 MHz. Without it
* that loop has no margin there, and the TIA return ratio carries an undamped
* pole pair near 2 MHz (doc/failures.md).
XRg1 g1r g1 vss rhigh w=0.5u l=368u               ; 1 Mohm, less noise and more low-frequency TIA margin
XRg2 i0p g2 vss rhigh w=0.5u l=92u                ; 250 kohm, pole with C2 near 0.3 MHz
XCrg2 i0p g2 cap_cmim w=11.55u l=11.55u           ; 0.2 pF across Rg2, about 20 degrees for the open-TIA common-mode loop and 0.06 pA/rtHz more noise

* M1 REPLICA
XMi0n i0n i0n vdd vdd sg13_hv_pmos w=10u l=2u     ; dynbias sinks I0/10 here
XMi0m g1r i0n vdd vdd sg13_hv_pmos w=10u l=2u     ; copy into the replica
XM1r g1r g1r vss vss sg13_hv_nmos w=9.6u l=0.5u   ; M1 over 10

* M2 REPLICA
XM2r i0p i0p vdd vdd sg13_hv_pmos w=24u l=0.5u ng=3 ; M2 over 10, dynbias sinks I0/10

* COMMON-MODE SENSE
XRs1 b1 cm_avg vss rhigh w=0.5u l=368u            ; 1 Mohm, light load on each branch
XRs2 b2 cm_avg vss rhigh w=0.5u l=368u
XRs3 b3 cm_avg vss rhigh w=0.5u l=368u
XRs4 b4 cm_avg vss rhigh w=0.5u l=368u
XRs5 b5 cm_avg vss rhigh w=0.5u l=368u
Cwire_cm cm_avg vss 10f

* COMMON-MODE AMPLIFIER
* Its output current goes into the M2 replica diode, so it trims the M2 gate
* bias through Rg2. A high branch level pushes current into i0p and turns M2 down.
* The pair is degenerated so that it can deliver 8 uA, enough for the M1 to M2
* imbalance at ss_cold and at power-up, while its transconductance stays near 55 uS.
XMib ibias ibias vdd vdd sg13_hv_pmos w=2.5u l=2u  ; bias sinks 2.5 uA here
XMota osa ibias vdd vdd sg13_hv_pmos w=8u l=2u     ; 8 uA each side
XMotb osb ibias vdd vdd sg13_hv_pmos w=8u l=2u
XRod osa osb vss rppd w=0.5u l=12u                 ; 6.2 kohm, more loop gain moves the common-mode crossing up to 55 to 270 kHz, where its phase is better
XMoa oa cm_sense osa vdd sg13_hv_pmos w=10u l=1u
XMob i0p vcm osb vdd sg13_hv_pmos w=10u l=1u
XMna oa oa vss vss sg13_hv_nmos w=4u l=2u
XMnb i0p oa vss vss sg13_hv_nmos w=4u l=2u
.ends tia_bias
