| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel after trim: gain at VC = 1.5 V less gain at VC = 0.3 V, 10 MHz | at least 30 | 31.005 | dB | ff_hot | 31.005 | 32.433 | met on the schematic |
| whole channel after trim: largest deviation from the line through the trimmed end points, 10 MHz, VC 0.3 V to 1.5 V | at most 1 | 0.57393 | dB | ff_hot | 0.39845 | 0.57393 | met on the schematic |
| as gain_error, each mismatch sample trimmed on its own at 27 C and 3.3 V and judged at the corner | at most 1 | 0.74805 | dB | ff_hot sample 3 | 0.2835 | 0.74805 | met on the schematic |
| whole channel, -3 dB against the 1 MHz transimpedance, VC = 0.1 V with the narrowest ladder (triml = 15, trimh = 0), so least gain | at least 15 | 93.33 | MHz | ff_hot | 93.33 | 109.89 | met on the schematic |
| whole channel, -3 dB against the 1 MHz transimpedance, VC = 1.7 V with the narrowest ladder (triml = 15, trimh = 0), so most gain | at least 15 | 29.717 | MHz | ss_cold | 29.717 | 38.048 | met on the schematic |
| input-referred current noise at 10 MHz, VC = 1.7 V with the narrowest ladder (most gain), transducer noise excluded | at most 3 | 2.0252 | pA/rtHz | tt | 2.0252 | 2.0252 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 0.1 V, narrowest ladder | at least 50 | 83.064 | deg | ff_hot | 83.064 | 87.2 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 0.9 V, narrowest ladder | at least 50 | 96.604 | deg | ss_cold | 96.604 | 97.214 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 1.7 V, narrowest ladder | at least 50 | 104.09 | deg | ff_hot | 104.09 | 106.63 | met on the schematic |
| current amplifier's local loop, least margin over every unity-gain crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 70.925 | deg | ss_cold | 70.925 | 72.965 | met on the schematic |
| TIA common-mode loop that sets the branch-node level, least margin over every unity-gain crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 81.28 | deg | ff_hot | 81.28 | 85.663 | met on the schematic |
| vdd supply power taken from a transient, with the codes that the trim picks at the corner, largest over the control range VC = 0.3 to 1.5 V | at most 2.4 | 2.3672 | mW | tt | 2.3672 | 2.3672 | met on the schematic |
| from the supply passing 90% until the output level, the TIA branch nodes and the supply current stay within 10 mV, 20 mV and 2% of their final values | at most 50 | 32.457 | us | ss_cold | 7.106 | 32.457 | met on the schematic |
| output level at the end of the start-up run against the operating point's | at most 20 | 0.00034433 | mV | ss_cold | 9e-07 | 0.00034433 | met on the schematic |
| whole channel, trimmed: gain rise over a 40 us receive window, from the output envelope of a constant 10 MHz tone while VC ramps across the control range | at least 30 | 32.112 | dB | tt | 32.112 | 32.112 | met on the schematic |
| whole channel, trimmed: gain rise from the output envelope of a constant 10 MHz tone under a short VC ramp | at least 30 | 30.894 | dB | ff_hot | 30.894 | 32.442 | met on the schematic |
| largest deviation of the output envelope from its mean while a 10 MHz tone decays 30 dB under the VC ramp that the trimmed line gives 30 dB | at most 1 | 0.70306 | dB | ss_cold | 0.62749 | 0.70306 | met on the schematic (stretch) |
| Verilog-A model against the transistors, gain at VC = 0.9 V, parameters from block runs at the same corner | at most 0.5 | 0.28266 | dB | ff_hot | 0.12747 | 0.28266 | met on the schematic |
| feedback buffers of the foot levels, RL return and ladder ends, least margin over every unity crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 53.828 | deg | ss_cold | 53.828 | 59.027 | met on the schematic |
| 1 MHz gain change from VC = 0.1 V to 0.2 V on the narrowest ladder, so the low-gain testbench point sits on the flat end | at most 0.1 | 0.79895 | dB | ff_hot | 0.049397 | 0.79895 | missed on the schematic |
| 1 MHz gain change from VC = 1.6 V to 1.7 V on the narrowest ladder, so the high-gain testbench point sits on the flat end | at most 0.1 | 0.60721 | dB | ss_cold | 0.0054608 | 0.60721 | missed on the schematic |
| largest difference between the 10 MHz small-signal steering shares of the TIA and the CA, TIA interval 1 against CA unit 1 and TIA interval 4 against CA unit 4, the TIA share read the designed half interval lower because the CA's intervals lie that much higher | at most 0.03 | 0.098274 |  | ff_hot | 0.073198 | 0.098274 | missed on the schematic |
| largest deviation of out and every TIA branch node at the end of the start-up run from the operating point | at most 20 | 1.6977 | mV | tt | 1.3995 | 1.6977 | met on the schematic |
| largest distance of any TIA branch node from cm_avg, both as 10 MHz cycle means, over the trimmed sweep with VC held at 0.3 V, ramped to 1.5 V in 10 us and held; the limit is the least room of a conducting branch node before a steering device reaches Vds = Vdsat, 547.8 mV up for b4 at VC = 1.5 V in op_mid at ss_cold | at most 540 | 309.72 | mV | ss_cold | 309.72 | 309.72 | met on the schematic |
| input-referred current noise at 10 MHz at VC = 1.5 V with the trimmed codes, the highest gain in use, transducer noise excluded | at most 3 | 2.5523 | pA/rtHz | tt | 2.5523 | 2.5523 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (0, 15), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (8, 8), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (15, 0), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating point at VC = 0.75 V with the codes (1, 3), from a fresh circuit, found without ngspice's transient fallback; at ss_cold it once failed every method while idle gate lines carried only leakage | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| gain error with the mid-scale codes less the error after trim, both at 10 MHz on the same 13 points from 0.3 V to 1.5 V, so trim never makes it worse | at least 0 | 0.41025 | dB | ff_hot | 0.41025 | 0.88497 | met on the schematic |
| distance of the codes that trim picks from the ends of their ranges; a code of 0 or 15 means the best ladder end lies outside its string | at least 1 | 3 |  | ff_hot | 3 | 4 | met on the schematic |
| as trim_codes_inside, each mismatch sample trimmed on its own | at least 1 | 4 |  | tt sample 1 | 4 | 5 | met on the schematic |
| as gain_error_mismatch with the tt transistors at -10 C and 3.0 V, each sample trimmed on its own at 27 C and 3.3 V | at most 1 | 0.77517 | dB | tt temp=-10 vdd=3.0 sample 17 | 0.34301 | 0.77517 | met on the schematic |
| largest distance of the 10 MHz steering share from the designed ramp of its own interval (the staggered intervals of each stage between vlo and vhi of the corner, codes 3 and 9, 40 mV margin each side), TIA intervals 1 and 4 with I0 from dynbias, CA unit 1 at 3.0 and 3.6 uA and unit 4 at 6 and 9 uA | at most 0.03 | 0.1712 |  | ff_hot | 0.12414 | 0.1712 | missed on the schematic |
| largest change of the 10 MHz share of TIA intervals 1 and 4 between dynbias held on its lowest and on its highest I0 plateau (its control at 0.1 V and at 1.7 V), so that the TIA split does not move with I0 | at most 0.03 | 0.015288 |  | ss_cold | 0.01019 | 0.015288 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 0.1 V; Z = N + P, and the return ratio has no right-half-plane pole (P = 0) because XCrg2 in tia_bias damps its pole pair near 2 MHz, so N = 0 gives Z = 0 and any other count means Z or P has changed | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 0.9 V; Z = N + P, and the return ratio has no right-half-plane pole (P = 0) because XCrg2 in tia_bias damps its pole pair near 2 MHz, so N = 0 gives Z = 0 and any other count means Z or P has changed | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 1.7 V; Z = N + P, and the return ratio has no right-half-plane pole (P = 0) because XCrg2 in tia_bias damps its pole pair near 2 MHz, so N = 0 gives Z = 0 and any other count means Z or P has changed | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest count of encirclements of -1 by the return ratio of any other loop (cm, ca, fn, fp, rl, lo, hi) at VC = 0.1, 0.9 and 1.7 V; none of them has a right-half-plane pole, so a nonzero count is a closed-loop instability | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 10 MHz raw span G(1.7 V) / G(0.1 V) on the narrowest ladder less the ideal ratio product (11/3)^2 (6/2)^2; the window holds a designed -0.8 to -1.5 dB over the corners, and a divider unit missing at either gain end moves it by 0.8 to 3.5 dB | at least -2.3, at most 0 | -0.93378 | dB | tt | -0.98858 | -0.93378 | met on the schematic |
| 10 MHz gain at VC = 0.9 V less the gain at 0.1 V, against the ideal ratio product (7/7)/(3/11) (4/4)/(2/6); 0.9 V lies on the third transition at ss_cold and ff_hot (-2.7 and +3.1 dB designed), so the window only holds gross faults | at least -4, at most 4.5 | 4.2901 | dB | ff_hot | -1.7984 | 4.2901 | met on the schematic |
| largest step of the output baseline while the 10 MHz tone decays 30 dB under the trimmed VC ramp, taken as the mean of out over each tone period less its median over the 2 us before it | at most 5 | 3.9579 | mV | ss_cold | 1.2777 | 3.9579 | met on the schematic |
