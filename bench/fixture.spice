* SUPPLY AND CONTROL
* vcv, code_low, code_high and vstart are set by each testbench. The supply
* ramps from vstart in a transient and sits at vdd for every other analysis.
vsupply vdd 0 dc {vdd} pwl(0 {vstart} 10u {vdd})
vcontrol vc_src 0 dc {vcv} pwl(0 {vcv} 1 {vcv})
Rcontrol vc_src vc 1k
Ccontrol vc 0 1p
iref_src 0 iref 10u
Riref iref 0 20meg
Ciref iref 0 1p

* TRIM PINS
vtl0 tl0_src 0 {vdd*(code_low-2*floor(code_low/2))}
vtl1 tl1_src 0 {vdd*(floor(code_low/2)-2*floor(code_low/4))}
vtl2 tl2_src 0 {vdd*(floor(code_low/4)-2*floor(code_low/8))}
vtl3 tl3_src 0 {vdd*(floor(code_low/8)-2*floor(code_low/16))}
vth0 th0_src 0 {vdd*(code_high-2*floor(code_high/2))}
vth1 th1_src 0 {vdd*(floor(code_high/2)-2*floor(code_high/4))}
vth2 th2_src 0 {vdd*(floor(code_high/4)-2*floor(code_high/8))}
vth3 th3_src 0 {vdd*(floor(code_high/8)-2*floor(code_high/16))}
Rtl0 tl0_src triml0 1k
Rtl1 tl1_src triml1 1k
Rtl2 tl2_src triml2 1k
Rtl3 tl3_src triml3 1k
Rth0 th0_src trimh0 1k
Rth1 th1_src trimh1 1k
Rth2 th2_src trimh2 1k
Rth3 th3_src trimh3 1k

* TRANSDUCER ELEMENT
* Butterworth-Van Dyke model of the element, series resonance at 10.0 MHz.
* Rm is noiseless so .noise reports the channel alone.
C0 in 0 2p
Rm in bvd_m 20k noisy=0
Lm bvd_m bvd_l 633u
Cm bvd_l 0 0.4p

* ADC INPUT
Cadc out 0 2p
