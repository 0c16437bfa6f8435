| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel after trim: gain at VC = 1.5 V less gain at VC = 0.3 V, 10 MHz | at least 30 | 30.746 | dB | tt | 30.746 | 31.317 | met on the schematic |
| whole channel after trim: largest deviation from the line through the trimmed end points, 10 MHz, VC 0.3 V to 1.5 V | at most 1 | 1.62 | dB | ss_cold | 1.1461 | 1.62 | missed on the schematic |
| as gain_error, each mismatch sample trimmed on its own | at most 1 | 1.3283 | dB | tt sample 13 | 0.94625 | 1.3283 | missed on the schematic |
| whole channel, -3 dB against the 1 MHz transimpedance, VC = 0.1 V with the narrowest ladder (triml = 15, trimh = 0), so least gain | at least 15 | 95.92 | MHz | ff_hot | 95.92 | 111.09 | met on the schematic |
| whole channel, -3 dB against the 1 MHz transimpedance, VC = 1.7 V with the narrowest ladder (triml = 15, trimh = 0), so most gain | at least 15 | 28.935 | MHz | ss_cold | 28.935 | 37.527 | met on the schematic |
| input-referred current noise at 10 MHz, VC = 1.7 V with the narrowest ladder (most gain), transducer noise excluded | at most 3 | 1.9955 | pA/rtHz | tt | 1.9955 | 1.9955 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 0.1 V, narrowest ladder | at least 50 | 62.583 | deg | ss_cold | 62.583 | 76.92 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 0.9 V, narrowest ladder | at least 50 | 89.681 | deg | ss_cold | 89.681 | 95.275 | met on the schematic |
| TIA loop, least margin over every unity-gain crossing from 1 kHz up, VC = 1.7 V, narrowest ladder | at least 50 | 101.67 | deg | ff_hot | 101.67 | 103.87 | met on the schematic |
| current amplifier's local loop, least margin over every unity-gain crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 72.487 | deg | ss_cold | 72.487 | 73.773 | met on the schematic |
| TIA common-mode loop that sets the branch-node level, least margin over every unity-gain crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 68.143 | deg | ss_cold | 68.143 | 77.352 | met on the schematic |
| supply power taken from a transient, largest over VC = 0.1, 0.9 and 1.7 V | at most 2.4 | 2.3551 | mW | tt | 2.3551 | 2.3551 | met on the schematic |
| from the supply passing 90% until the output level, the TIA branch nodes and the supply current stay within 10 mV, 20 mV and 2% of their final values | at most 50 | 34.384 | us | ss_cold | 10.48 | 34.384 | met on the schematic |
| output level at the end of the start-up run against the operating point's | at most 20 | 0.011029 | mV | ff_hot | 0.0012691 | 0.011029 | met on the schematic |
| whole channel, trimmed: gain rise over a 40 us receive window, from the output envelope of a constant 10 MHz tone while VC ramps across the control range | at least 30 | 30.545 | dB | tt | 30.545 | 30.545 | met on the schematic |
| whole channel, trimmed: gain rise from the output envelope of a constant 10 MHz tone under a short VC ramp | at least 30 | 30.336 | dB | tt | 30.336 | 30.803 | met on the schematic |
| largest deviation of the output envelope from its mean while a 10 MHz tone decays 30 dB under the VC ramp that the trimmed line gives 30 dB | at most 1 | 4.0758 | dB | ss_cold | 1.175 | 4.0758 | missed on the schematic (stretch) |
| Verilog-A model against the transistors, gain at VC = 0.9 V, parameters from block runs at the same corner | at most 0.5 | 0.27276 | dB | ff_hot | 0.061388 | 0.27276 | met on the schematic |
| feedback buffers of the foot levels, RL return and ladder ends, least margin over every unity crossing and over VC = 0.1, 0.9 and 1.7 V | at least 45 | 53.828 | deg | ss_cold | 53.828 | 59.003 | met on the schematic |
| 1 MHz gain change from VC = 0.1 V to 0.2 V on the narrowest ladder, so the low-gain testbench point sits on the flat end | at most 0.1 | 0.66665 | dB | ff_hot | 0.037665 | 0.66665 | missed on the schematic |
| 1 MHz gain change from VC = 1.6 V to 1.7 V on the narrowest ladder, so the high-gain testbench point sits on the flat end | at most 0.1 | 2.5989 | dB | ss_cold | 0.095321 | 2.5989 | missed on the schematic |
| largest difference between the 10 MHz small-signal steering shares of the TIA and the CA, TIA interval 1 against CA unit 1 and TIA interval 4 against CA unit 4 | at most 0.03 | 0.075669 |  | ff_hot | 0.070314 | 0.075669 | missed on the schematic |
| largest deviation of out and every TIA branch node at the end of the start-up run from the operating point | at most 20 | 4.2283 | mV | ss_cold | 1.4869 | 4.2283 | met on the schematic |
| input-referred current noise at 10 MHz at VC = 1.5 V with the trimmed codes, the highest gain in use, transducer noise excluded | at most 3 | 3.1859 | pA/rtHz | tt | 3.1859 | 3.1859 | missed on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (0, 15), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (8, 8), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| operating points at VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V with the codes (15, 0), each from a fresh circuit, that ngspice found only through its transient fallback | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| gain error with the mid-scale codes less the error after trim, both at 10 MHz on the same 13 points from 0.3 V to 1.5 V, so trim never makes it worse | at least 0 | -0.49142 | dB | ss_cold | -0.49142 | 0.71953 | missed on the schematic |
| largest distance of the 10 MHz steering share from the designed ramp of its own interval (graded between vlo and vhi of the corner, 40 mV margin each side), TIA intervals 1 and 4 with I0 from dynbias, CA unit 1 at 3.0 and 3.6 uA and unit 4 at 6 and 9 uA | at most 0.03 | 0.26894 |  | ff_hot | 0.24227 | 0.26894 | missed on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 0.1 V; Z = N + P, and the stability record (make records-stability) shows Z = 0, so N = -2 holds the two right-half-plane poles of the return ratio that closing the loop stabilises, and any other count means Z or P has changed | at least -2, at most -2 | -2 |  | tt | -2 | -2 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 0.9 V; Z = N + P, and the stability record (make records-stability) shows Z = 0, so N = -2 holds the two right-half-plane poles of the return ratio that closing the loop stabilises, and any other count means Z or P has changed | at least -2, at most -2 | -2 |  | tt | -2 | -2 | met on the schematic |
| clockwise encirclements of -1 by the TIA return ratio at VC = 1.7 V; Z = N + P, and the stability record (make records-stability) shows Z = 0, so N = -2 holds the two right-half-plane poles of the return ratio that closing the loop stabilises, and any other count means Z or P has changed | at least -2, at most -2 | -2 |  | tt | -2 | -2 | met on the schematic |
| largest count of encirclements of -1 by the return ratio of any other loop (cm, ca, fn, fp, rl, lo, hi) at VC = 0.1, 0.9 and 1.7 V; none of them has a right-half-plane pole, so a nonzero count is a closed-loop instability | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| 10 MHz raw span G(1.7 V) / G(0.1 V) on the narrowest ladder less the ideal ratio product (11/3)^2 (6/2)^2; the window holds a designed -0.8 to -1.5 dB over the corners, and a divider unit missing at either gain end moves it by 0.8 to 3.5 dB | at least -2.3, at most 0 | -1.7908 | dB | ss_cold | -1.7908 | -1.1192 | met on the schematic |
| 10 MHz gain at VC = 0.9 V less the gain at 0.1 V, against the ideal ratio product (7/7)/(3/11) (4/4)/(2/6); 0.9 V lies on the third transition at ss_cold and ff_hot (-2.7 and +3.1 dB designed), so the window only holds gross faults | at least -4, at most 4.5 | -2.8901 | dB | ss_cold | -2.8901 | 3.0043 | met on the schematic |
