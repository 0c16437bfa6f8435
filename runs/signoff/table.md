| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel after trim: gain at VC = 1.5 V less gain at VC = 0.3 V, 10 MHz | at least 30 | 30.966 | dB | ff_hot | 30.966 | 32.387 | met on the schematic |
| whole channel after trim: largest deviation from the line through the trimmed end points, 10 MHz, VC 0.3 V to 1.5 V | at most 1 | 0.56998 | dB | ff_hot | 0.41991 | 0.56998 | met on the schematic |
| as gain_error, each mismatch sample trimmed on its own | at most 1 | 0.93212 | dB | tt sample 11 | 0.35102 | 0.93212 | met on the schematic |
| whole channel, -3 dB against the 1 MHz transimpedance, VC = 0.1 V with the narrowest ladder (triml = 15, trimh = 0), so least gain | at least 15 | 93.764 | MHz | ff_hot | 93.764 | 110.25 | met on the schematic |
| whole channel, -3 dB against the 1 MHz transimpedance, VC = 1.7 V with the narrowest ladder (triml = 15, trimh = 0), so most gain | at least 15 | 29.807 | MHz | ss_cold | 29.807 | 38.252 | met on the schematic |
| input-referred current noise at 10 MHz, VC = 1.7 V with the narrowest ladder (most gain), transducer noise excluded | at most 3 | 2.0256 | pA/rtHz | tt | 2.0256 | 2.0256 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 0.1 V, narrowest ladder | at least 50 | 81.811 | deg | ff_hot | 81.811 | 84.068 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 0.9 V, narrowest ladder | at least 50 | 96.544 | deg | ss_cold | 96.544 | 97.261 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 1.7 V, narrowest ladder | at least 50 | 104.05 | deg | ff_hot | 104.05 | 106.98 | met on the schematic |
| current amplifier's local loop, least margin over every unity-gain crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 70.924 | deg | ss_cold | 70.924 | 72.98 | met on the schematic |
| TIA common-mode loop that sets the branch-node level, least margin over every unity-gain crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 80.698 | deg | ff_hot | 80.698 | 85.294 | met on the schematic |
| supply power taken from a transient, largest over VC = 0.1, 0.9 and 1.7 V | at most 2.4 | 2.3591 | mW | tt | 2.3591 | 2.3591 | met on the schematic |
| from the supply passing 90% until the output level, the TIA branch nodes and the supply current stay within 10 mV, 20 mV and 2% of their final values | at most 50 | 31.319 | us | ss_cold | 7.0841 | 31.319 | met on the schematic |
| output level at the end of the start-up run against the operating point's | at most 20 | 0.00039214 | mV | ss_cold | 1.32e-05 | 0.00039214 | met on the schematic |
| whole channel, trimmed: gain rise over a 40 us receive window, from the output envelope of a constant 10 MHz tone while VC ramps across the control range | at least 30 | 31.341 | dB | tt | 31.341 | 31.341 | met on the schematic |
| whole channel, trimmed: gain rise from the output envelope of a constant 10 MHz tone under a short VC ramp | at least 30 | 30.83 | dB | ff_hot | 30.83 | 32.353 | met on the schematic |
| largest deviation of the output envelope from its mean while a 10 MHz tone decays 30 dB under the VC ramp that the trimmed line gives 30 dB | at most 1 | 0.7083 | dB | ss_cold | 0.65641 | 0.7083 | met on the schematic (stretch) |
| Verilog-A model against the transistors, gain at VC = 0.9 V, parameters from block runs at the same corner | at most 0.5 | 0.26552 | dB | ff_hot | 0.13518 | 0.26552 | met on the schematic |
| feedback buffers of the foot levels, RL return and ladder ends, least margin over every unity crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 53.828 | deg | ss_cold | 53.828 | 59.028 | met on the schematic |
| 1 MHz gain change from VC = 0.1 V to 0.2 V on the narrowest ladder, so the low-gain testbench point sits on the flat end | at most 0.1 | 0.85314 | dB | ff_hot | 0.065787 | 0.85314 | missed on the schematic |
| 1 MHz gain change from VC = 1.6 V to 1.7 V on the narrowest ladder, so the high-gain testbench point sits on the flat end | at most 0.1 | 0.61676 | dB | ss_cold | 0.0052785 | 0.61676 | missed on the schematic |
| largest difference between the 10 MHz small-signal steering shares of the TIA and the CA, TIA interval 1 against CA unit 1 and TIA interval 4 against CA unit 4, the TIA share read the designed half interval lower because the CA's intervals lie that much higher | at most 0.03 | 0.11838 |  | ff_hot | 0.1084 | 0.11838 | missed on the schematic |
| largest deviation of out and every TIA branch node at the end of the start-up run from the operating point | at most 20 | 4.0551 | mV | ss_cold | 1.4426 | 4.0551 | met on the schematic |
| largest distance of any TIA branch node from cm_avg, both as 10 MHz cycle means, over the trimmed sweep with VC held at 0.3 V, ramped to 1.5 V in 10 us and held; the limit is the least room of a conducting branch node before a steering device reaches Vds = Vdsat, 547.8 mV up for b4 at VC = 1.5 V in op_mid at ss_cold | at most 540 | 337.78 | mV | ss_cold | 337.78 | 337.78 | met on the schematic |
| input-referred current noise at 10 MHz at VC = 1.5 V with the trimmed codes, the highest gain in use, transducer noise excluded | at most 3 | 2.6183 | pA/rtHz | tt | 2.6183 | 2.6183 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (0, 15), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (8, 8), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (15, 0), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating point at VC = 0.75 V with the codes (1, 3), from a fresh circuit, found without ngspice's transient fallback; at ss_cold it once failed every method while idle gate lines carried only leakage | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| gain error with the mid-scale codes less the error after trim, both at 10 MHz on the same 13 points from 0.3 V to 1.5 V, so trim never makes it worse | at least 0 | 0.4597 | dB | ff_hot | 0.4597 | 0.92616 | met on the schematic |
| distance of the codes that trim picks from the ends of their ranges; a code of 0 or 15 means the best ladder end lies outside its string | at least 1 | 3 |  | ff_hot | 3 | 4 | met on the schematic |
| as trim_codes_inside, each mismatch sample trimmed on its own | at least 1 | 4 |  | tt sample 1 | 4 | 5 | met on the schematic |
| largest distance of the 10 MHz steering share from the designed ramp of its own interval (the staggered intervals of each stage between vlo and vhi of the corner, codes 3 and 9, 40 mV margin each side), TIA intervals 1 and 4 with I0 from dynbias, CA unit 1 at 3.0 and 3.6 uA and unit 4 at 6 and 9 uA | at most 0.03 | 0.1914 |  | ff_hot | 0.13281 | 0.1914 | missed on the schematic |
| largest change of the 10 MHz share of TIA intervals 1 and 4 between dynbias held on its lowest and on its highest I0 plateau (its control at 0.1 V and at 1.7 V), so that the TIA split does not move with I0 | at most 0.03 | 0.013506 |  | ss_cold | 0.0089581 | 0.013506 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 0.1 V; Z = N + P, and the return ratio has no right-half-plane pole (P = 0) because XCrg2 in tia_bias damps its pole pair near 2 MHz, so N = 0 gives Z = 0 and any other count means Z or P has changed | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 0.9 V; Z = N + P, and the return ratio has no right-half-plane pole (P = 0) because XCrg2 in tia_bias damps its pole pair near 2 MHz, so N = 0 gives Z = 0 and any other count means Z or P has changed | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 1.7 V; Z = N + P, and the return ratio has no right-half-plane pole (P = 0) because XCrg2 in tia_bias damps its pole pair near 2 MHz, so N = 0 gives Z = 0 and any other count means Z or P has changed | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest count of encirclements of -1 by the return ratio of any other loop (cm, ca, fn, fp, rl, lo, hi) at VC = 0.1, 0.9 and 1.7 V; none of them has a right-half-plane pole, so a nonzero count is a closed-loop instability | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 10 MHz raw span G(1.7 V) / G(0.1 V) on the narrowest ladder less the ideal ratio product (11/3)^2 (6/2)^2; the window holds a designed -0.8 to -1.5 dB over the corners, and a divider unit missing at either gain end moves it by 0.8 to 3.5 dB | at least -2.3, at most 0 | -0.96149 | dB | tt | -1.0326 | -0.96149 | met on the schematic |
| 10 MHz gain at VC = 0.9 V less the gain at 0.1 V, against the ideal ratio product (7/7)/(3/11) (4/4)/(2/6); 0.9 V lies on the third transition at ss_cold and ff_hot (-2.7 and +3.1 dB designed), so the window only holds gross faults | at least -4, at most 4.5 | 4.2758 | dB | ff_hot | -1.8353 | 4.2758 | met on the schematic |
| largest step of the output baseline while the 10 MHz tone decays 30 dB under the trimmed VC ramp, taken as the mean of out over each tone period less its median over the 2 us before it | at most 5 | 3.7522 | mV | ss_cold | 1.0897 | 3.7522 | met on the schematic |
