| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel after trim: gain at VC = 1.5 V less gain at VC = 0.3 V, 10 MHz | at least 30 | 30.558 | dB | tt | 30.558 | 31.017 | met on the schematic |
| whole channel after trim: largest deviation from the line through the trimmed end points, 10 MHz, VC 0.3 V to 1.5 V | at most 1 | 1.7914 | dB | ss_cold | 1.2827 | 1.7914 | missed on the schematic |
| as gain_error, each mismatch sample trimmed on its own | at most 1 | 1.4964 | dB | tt sample 7 | 1.129 | 1.4964 | missed on the schematic |
| whole channel, -3 dB against the 1 MHz transimpedance, VC = 0.1 V with the narrowest ladder (triml = 15, trimh = 0), so least gain | at least 15 | 92.885 | MHz | ff_hot | 92.885 | 108.55 | met on the schematic |
| whole channel, -3 dB against the 1 MHz transimpedance, VC = 1.7 V with the narrowest ladder (triml = 15, trimh = 0), so most gain | at least 15 | 33.357 | MHz | tt | 33.357 | 38.506 | met on the schematic |
| input-referred current noise at 10 MHz, VC = 1.7 V with the narrowest ladder (most gain), transducer noise excluded | at most 3 | 1.9816 | pA/rtHz | tt | 1.9816 | 1.9816 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 0.1 V, narrowest ladder | at least 50 | 81.292 | deg | ss_cold | 81.292 | 81.714 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 0.9 V, narrowest ladder | at least 50 | 93.815 | deg | ss_cold | 93.815 | 95.628 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 1.7 V, narrowest ladder | at least 50 | 102.39 | deg | ff_hot | 102.39 | 104.03 | met on the schematic |
| current amplifier's local loop, least margin over every unity-gain crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 71.582 | deg | ss_cold | 71.582 | 73.413 | met on the schematic |
| TIA common-mode loop that sets the branch-node level, least margin over every unity-gain crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 80.663 | deg | ff_hot | 80.663 | 84.222 | met on the schematic |
| supply power taken from a transient, largest over VC = 0.1, 0.9 and 1.7 V | at most 2.4 | 2.3753 | mW | tt | 2.3753 | 2.3753 | met on the schematic |
| from the supply passing 90% until the output level, the TIA branch nodes and the supply current stay within 10 mV, 20 mV and 2% of their final values | at most 50 | 33.762 | us | ss_cold | 6.7482 | 33.762 | met on the schematic |
| output level at the end of the start-up run against the operating point's | at most 20 | 0.026427 | mV | tt | 0.0045652 | 0.026427 | met on the schematic |
| whole channel, trimmed: gain rise over a 40 us receive window, from the output envelope of a constant 10 MHz tone while VC ramps across the control range | at least 30 | 30.439 | dB | tt | 30.439 | 30.439 | met on the schematic |
| whole channel, trimmed: gain rise from the output envelope of a constant 10 MHz tone under a short VC ramp | at least 30 | 30.281 | dB | tt | 30.281 | 30.732 | met on the schematic |
| largest deviation of the output envelope from its mean while a 10 MHz tone decays 30 dB under the VC ramp that the trimmed line gives 30 dB | at most 1 | 1.2419 | dB | ss_cold | 1.074 | 1.2419 | missed on the schematic (stretch) |
| Verilog-A model against the transistors, gain at VC = 0.9 V, parameters from block runs at the same corner | at most 0.5 | 0.27132 | dB | ff_hot | 0.015795 | 0.27132 | met on the schematic |
| feedback buffers of the foot levels, RL return and ladder ends, least margin over every unity crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 53.828 | deg | ss_cold | 53.828 | 59.028 | met on the schematic |
| 1 MHz gain change from VC = 0.1 V to 0.2 V on the narrowest ladder, so the low-gain testbench point sits on the flat end | at most 0.1 | 1.276 | dB | ff_hot | 0.1834 | 1.276 | missed on the schematic |
| 1 MHz gain change from VC = 1.6 V to 1.7 V on the narrowest ladder, so the high-gain testbench point sits on the flat end | at most 0.1 | 2.1647 | dB | ss_cold | 0.091692 | 2.1647 | missed on the schematic |
| largest difference between the 10 MHz small-signal steering shares of the TIA and the CA, TIA interval 1 against CA unit 1 and TIA interval 4 against CA unit 4 | at most 0.03 | 0.14105 |  | ff_hot | 0.13689 | 0.14105 | missed on the schematic |
| largest deviation of out and every TIA branch node at the end of the start-up run from the operating point | at most 20 | 10.717 | mV | ss_cold | 2.5909 | 10.717 | met on the schematic |
| largest distance of any TIA branch node from cm_avg, both as 10 MHz cycle means, over the trimmed sweep with VC held at 0.3 V, ramped to 1.5 V in 10 us and held; the limit is the least room of a conducting branch node before a steering device reaches Vds = Vdsat, 547.8 mV up for b4 at VC = 1.5 V in op_mid at ss_cold | at most 540 | 487.98 | mV | ss_cold | 487.98 | 487.98 | met on the schematic |
| input-referred current noise at 10 MHz at VC = 1.5 V with the trimmed codes, the highest gain in use, transducer noise excluded | at most 3 | 2.7588 | pA/rtHz | tt | 2.7588 | 2.7588 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (0, 15), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (8, 8), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (15, 0), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating point at VC = 0.75 V with the codes (1, 3), from a fresh circuit, found without ngspice's transient fallback; at ss_cold it once failed every method while idle gate lines carried only leakage | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| gain error with the mid-scale codes less the error after trim, both at 10 MHz on the same 13 points from 0.3 V to 1.5 V, so trim never makes it worse | at least 0 | -0.20072 | dB | ss_cold | -0.20072 | 0.55573 | missed on the schematic |
| largest distance of the 10 MHz steering share from the designed ramp of its own interval (graded between vlo and vhi of the corner, 40 mV margin each side), TIA intervals 1 and 4 with I0 from dynbias, CA unit 1 at 3.0 and 3.6 uA and unit 4 at 6 and 9 uA | at most 0.03 | 0.28056 |  | ff_hot | 0.24169 | 0.28056 | missed on the schematic |
| largest change of the 10 MHz share of TIA intervals 1 and 4 between dynbias held on its lowest and on its highest I0 plateau (its control at 0.1 V and at 1.7 V), so that the TIA split does not move with I0 | at most 0.03 | 0.043951 |  | ss_cold | 0.040365 | 0.043951 | missed on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 0.1 V; Z = N + P, and the stability record (make records-stability) shows Z = 0, so N = -2 holds the two right-half-plane poles of the return ratio that closing the loop stabilises, and any other count means Z or P has changed | at least -2, at most -2 | 0 |  | ff_hot | -2 | 0 | missed on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 0.9 V; Z = N + P, and the stability record (make records-stability) shows Z = 0, so N = -2 holds the two right-half-plane poles of the return ratio that closing the loop stabilises, and any other count means Z or P has changed | at least -2, at most -2 | -2 |  | tt | -2 | -2 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 1.7 V; Z = N + P, and the stability record (make records-stability) shows Z = 0, so N = -2 holds the two right-half-plane poles of the return ratio that closing the loop stabilises, and any other count means Z or P has changed | at least -2, at most -2 | -2 |  | tt | -2 | -2 | met on the schematic |
| largest count of encirclements of -1 by the return ratio of any other loop (cm, ca, fn, fp, rl, lo, hi) at VC = 0.1, 0.9 and 1.7 V; none of them has a right-half-plane pole, so a nonzero count is a closed-loop instability | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 10 MHz raw span G(1.7 V) / G(0.1 V) on the narrowest ladder less the ideal ratio product (11/3)^2 (6/2)^2; the window holds a designed -0.8 to -1.5 dB over the corners, and a divider unit missing at either gain end moves it by 0.8 to 3.5 dB | at least -2.3, at most 0 | -1.4312 | dB | ss_cold | -1.4312 | -1.0899 | met on the schematic |
| 10 MHz gain at VC = 0.9 V less the gain at 0.1 V, against the ideal ratio product (7/7)/(3/11) (4/4)/(2/6); 0.9 V lies on the third transition at ss_cold and ff_hot (-2.7 and +3.1 dB designed), so the window only holds gross faults | at least -4, at most 4.5 | -2.9063 | dB | ss_cold | -2.9063 | 3.0121 | met on the schematic |
| largest step of the output baseline while the 10 MHz tone decays 30 dB under the trimmed VC ramp, taken as the mean of out over each tone period less its median over the 2 us before it | at most 5 | 4.9458 | mV | ss_cold | 2.0096 | 4.9458 | met on the schematic |
