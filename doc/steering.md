# Steering law of the current-steering bias networks

## Design as built

The signal current of an interval divides between its two conducting steering devices in the ratio of their gm. The gain law of tgc/trim.py gives each stage four intervals graded 1.06 : 1 : 1 : 1.06 and staggers the stages (next section). Within an interval the share rises from 0 to 1 along a transition whose width and rounding are fitted to the channel.

All three networks (csbn_tia, csbn_ca, dynbias) use the one csbn_pair cell:

- The pair is the degenerated weak-inversion pair of the first cut (80 um by 0.5 um, eight fingers, rppd of 65 um on the outer and 52 um on the inner intervals), so its DC fraction is close to linear in VC and its width follows IREF times rppd.
- The pair is no longer folded. Each pair device drains into its own NMOS diode (20 um by 4 um, two fingers), and matched mirrors with cascodes give up and dn. No output is the difference of two currents, so none can clip, and the 3% clip that csbn_tia had and csbn_ca did not is gone. The mirrors have 80 um2 each, about 1% current matching at 1 sigma. They had 320 um2, but then the diode of a side that is turning on (0.82 pF) could not follow a receive ramp until its pair passed about 33 nA, and the last TIA line then snapped on (doc/failures.md).
- csbn_tia keeps its cascade (the up current of pair k is the tail of pair k+1), with the pair tails fixed, so each transition width follows its trimmed interval.
- Every pair output carries a floor of about 0.025% of I_span (a 0.5 um by 10 um sink from a weak-inversion reference fed with about I_span/40). A fully steered line or cascade tail therefore always carries a defined current, and no gate-line node is set by leakage. The first floors were about 0.4% and cost 5.5 dB of 1 MHz gain at the high-gain end (doc/failures.md), so the floor is kept well under the share that an idle branch may take.

## Staggered stages

The CA's four pairs compare VC with their own references (vrefc1 to vrefc4), which lie half an outer interval above the TIA's (vref1 to vref4), so each CA transition falls between two TIA transitions. Each stage's gain error is a wave with the period of one interval, and two such waves half a period apart cancel at their fundamental. The TIA's intervals run from the low end of the ladder and stop half an outer interval short of its high end, and the CA's start half an outer interval above the low end and end on the high end, so the ladder ends are the outer edges of both stages. The interpolation string has nine equal-current segments with the taps at 0.114, 0.228, 0.336, 0.450, 0.551, 0.665, 0.772 and 0.886 of the span, TIA and CA alternating. dynbias stays on the TIA's references.

The end strings were re-ranged for the staggered law, which wants a wider ladder than the aligned one for the same span between 0.3 and 1.5 V:

| string | lowest code | step | highest code |
|---|---|---|---|
| low end (triml) | 0.02 V | 20 mV | 0.32 V |
| high end (trimh) | 1.40 V | 46.7 mV | 2.10 V |

The narrowest ladder (codes 15 and 0) is 0.32 to 1.40 V at the nominal rppd. A narrowest ladder of 0.50 to 1.25 V kept the tails of the first TIA and the last CA transition clear of VC = 0.2 and 1.6 V at every corner (rows ladder_end_flat_low and ladder_end_flat_high met), but at ss_cold the idle gate lines then took more than 100 us to start up (doc/failures.md), so the narrowest ladder stays wide and the flat-end rows stay open.

The grading was chosen with the gain law of tgc/trim.py and a behavioural sweep run by hand (the script is not committed). With the previous network's fitted shape (corner softness 0.13, share exponent 0.74), the least error over 0.3 to 1.5 V at a 30.8 dB span falls from 0.77 dB with aligned stages to 0.20 dB staggered at 1.06 : 1. The grading that suits one shape does not suit every other, and 1.06 : 1 stays within 0.3 dB over the shapes tried (stretch 1.0 to 1.5, share exponent 0.74 to 1).

The trim law models each transition as a ramp whose corners are rounded (softness), stretched about its centre (stretch, in interval widths) and offset from its reference (offset, in interval widths), one shape for the TIA and one for the CA. The split testbench fits the shape to the 10 MHz shares of its blocks, and the trim testbench fits it to the channel's 10 MHz gain (tgc/trim.fit_channel_shape). The shares alone do not predict the channel: at tt they give the TIA 1.55 and the CA 1.22 interval widths (1.48 to 1.66 and 1.14 to 1.32 over the corners, split testbench in `.ci/run` on 650f820), while the channel's gain at tt was fitted within 0.05 dB rms by the TIA at 1.44 widths with corners of 0.19 and the CA at 1.01 widths with corners of 0.34, offset by +0.11 widths (trim testbench on abc8ee2, codes 3 and 10). SHAPE in tgc/trim.py holds that fit; the trim testbench prints the fit of each corner's own sweep as shape_* figures.

Trim testbench on the staggered network with the line diodes on their source resistors and the line devices sized for matching, extracted core (`.ci/run` on a clean clone of 0d6d2f4, the kept sign-off run):

| corner | codes | gain error after trim | span |
|---|---|---|---|
| tt | 4, 7 | 0.43 dB | 32.1 dB |
| ss_cold | 4, 4 | 0.40 dB | 32.4 dB |
| ff_hot | 5, 12 | 0.57 dB | 31.0 dB |
| 20 mismatch samples at tt | 4 or 5, 6 to 11 | 0.34 to 0.64 dB | |
| 20 mismatch samples at ss_cold | 3 or 4, 3 to 7 | 0.28 to 0.65 dB | |
| 20 mismatch samples at ff_hot | 4 or 5, 10 to 15 | 0.46 to 0.75 dB | |
| 20 mismatch samples at tt, -10 C, 3.0 V | 4 or 5, 6 to 11 | 0.34 to 0.78 dB | |

Each sample is trimmed at 27 C and 3.3 V, so a sample's codes are the same at tt and at tt, -10 C, 3.0 V. At ff_hot one sample picks code_high 15, the end of its string; own row trim_codes_inside_mismatch judges the samples at tt only.

The aligned network gave 1.28, 1.79 and 1.52 dB, and 1.13 to 1.50 dB over the samples at tt. On the staggered network with plain line diodes (`.ci/run` on 650f820) the figures were 0.51, 0.68 and 0.50 dB, and 0.51 to 0.88 dB in 19 samples with 1.43 dB in one, whose NMOS and PMOS arrays divided I0 differently enough in two branches to drive their nodes towards the rails (doc/failures.md). The line resistors leave less of that difference in the branch nodes, and the larger line devices less of its random part. Fitted to the channel's gain at tt on 0d6d2f4, the TIA's transitions are 1.50 interval widths wide (corners 0.16, offset +0.07) and the CA's 1.31 (corners 0.34, offset -0.06); SHAPE in tgc/trim.py holds an earlier fit and was not refitted. The first staggered cut, with the end strings at 0.1 to 0.3 V and 1.45 to 1.85 V scaled for the wider ladder, gave 0.57 to 0.70 dB at tt, 0.75 dB at ss_cold and 0.54 dB at ff_hot (commit abc8ee2). Two variants were tried at tt and set aside: equal intervals with equal pairs (0.66 dB after trim, codes 3 and 9) and equal intervals with narrower TIA pairs (rppd of 40 um instead of 52 and 65 um, 0.68 dB). The narrower pairs moved the TIA's fitted width only from 1.70 to 1.68 interval widths. Parallel pairs in place of the cascade did not narrow it either (doc/failures.md): the width at 10 MHz comes from the steering devices in moderate inversion, not from the cascade.

## Gate lines that follow I0

The TIA's gate lines no longer come from diodes at a fixed current. They follow I0, as the reference design's lines do (Guo et al., Section IV-A), in four steps inside csbn_tia:

1. The cascade's five line currents (fractions of I_span) run into PMOS diodes, and each is copied into an NMOS diode in weak inversion (80 um by 1 um).
2. Two equal arrays of five NMOS devices of the same size read those diodes and share a copy of I0/10 from dynbias (port i0c). In weak inversion the split does not depend on the tail, so each array's drain currents are the cascade's fractions of I0/20 at every I0 plateau. I0/20 runs from 0.54 to 1.96 times the diode current over the plateaus, which keeps the moderate-inversion error of the arrays under about 0.01.
3. Array a feeds PMOS diodes at the density of the PMOS steering devices (8 um by 2 um for 80 um by 1 um), which give the PMOS lines. This array takes the place of the reference design's replica: a scaled NMOS array with an I0 tail into PMOS diodes at the PMOS steering density.
4. Array b feeds equal PMOS diodes whose copies run into NMOS diodes at the density of the NMOS steering devices (4 um by 2 um for 40 um by 1 um), which give the NMOS lines.

Both steering arrays then run at the density of their own diodes at every I0, so M1's and M2's drains stay within the drop of the line resistors (next section, at most 55 mV) of vfoot_n and vfoot_p over the whole control range, and the two arrays divide I0 alike.

Every line diode, copy and source resistor has four times the area that its W/L needs. A few mV of error between an NMOS and a PMOS line leaves about a microampere in the branch node, which only its 1 Mohm averaging resistor and the steering devices' output resistance hold, so at 3.0 V and -10 C such an error put a steering device in triode (doc/failures.md).

Each line reaches its steering gates through 330 kohm of rhigh with about 0.4 pF of cmim and gate (a pole near 1.2 MHz), which keeps the lines' noise out of the 10 MHz band. The NMOS and PMOS lines are filtered after they part, and each is made from its own I0 array, so neither line is a copy of the other taken behind a filter. The NMOS capacitors are 115 fF larger than the PMOS ones (the difference between the PMOS and NMOS steering gate capacitance, about 140 fF against 60 fF, and the difference in wiring), so the two time constants stay together and the arrays follow VC together. The filter capacitance is kept small on purpose. A line that is turning off is pulled only by its own diode, whose current falls as the line moves, so a 1 pF capacitor left the idle lines and the branch nodes moving for microseconds after a sweep (doc/failures.md).

The lines cost I0/10 in the arrays and I0/20 in the copies (up to 24 uA at the high-gain end), paid for by the floor references (each had taken a full I_span) and by a 2.5 uA bias input in csbn_ca, which had burnt 10 uA to make a 0.5 uA cascode bias. The line resistors of the next section cost no current.

## Lines that hold the gm ratio

The 10 MHz share of a branch is the gm ratio of its two steering devices, and in the drawn core these sit in moderate inversion. The gm of a device is proportional to its normalised inversion charge q, while its current goes as q^2 + q. Lines that copy the cascade's current ratio therefore leave a gm ratio nearer to one than the current ratio, and more so at a larger I0. With plain line diodes the 10 MHz share of TIA intervals 1 and 4 moved by 0.042 between the lowest and highest I0 plateau (split testbench at tt, commit 8997911).

Every line diode stands on 6.9 kohm of rppd in its source, on the PMOS and NMOS lines alike. The drop is the line current times the resistor, at most 55 mV, so it adds gate drive in proportion to the line's own fraction of I0. The gate level that makes q follow the fractions is n UT (2 q + ln q) above the common source, and the resistor supplies its linear term while the diode gives the logarithm. The current ratio of the steering devices then spreads as I0 rises (plateau_shift_dc_max 0.020, on purpose) and their gm ratio stays put. The drop grows linearly with I0 and the charge more slowly, so the value balances the lowest and the highest plateau. It was chosen for the least worst case over tt, ss_cold and ff_hot, and the I0 arrays were left as they were, because the resistor also takes up their moderate-inversion error (doc/failures.md, attempts 2 and 3).

## Split testbench

bench/split.py runs one operating point and one 10 MHz AC point for each VC from 0.2 to 1.6 V in 20 mV steps, each seeded from the point before. Its circuit (bench/split_circuit.spice) holds the real bias block and ladder on the narrowest codes, so every corner sees its own references, and:

- the real csbn_tia and dynbias, with I0 from dynbias through copies of the M1 and M2 replicas and of M1 and M2, the five NMOS steering devices on M1's drain and the five PMOS steering devices on M2's drain, every drain held at 1.6 V;
- the real csbn_ca with CA unit 1 at 3.0 and 3.6 uA and unit 4 at 6 and 9 uA (its own range in each case), both steering devices of each unit, the input side held at the mirror gate level.

A transition's figure is the largest distance of its 10 MHz share from the designed ramp of its own interval, taken over the interval and 40 mV on each side. split_dev_max is the largest over TIA intervals 1 and 4 and CA units 1 and 4, and stage_diff_max is the largest difference between the TIA and CA shares in the same windows. np_split_dc_max and np_split_10m_max are the largest differences between the NMOS and PMOS shares in the four TIA windows, and branch_imbalance_ua is the largest DC current that a branch node would have to absorb from that difference. The intervals 1 and 4 are swept again with dynbias held at VC = 0.1 V and 1.7 V, its lowest and highest I0 plateau. plateau_shift_max is the largest change of the 10 MHz share between the two (plateau_shift_dc_max for the DC share), and np_split_dc_lo, np_split_10m_lo, np_split_dc_hi and np_split_10m_hi give the NMOS against the PMOS share on each plateau.

## Results

Split testbench at tt (`signoff sim signoff/tgc.toml split --corner tt --samples 0`, schematic) on this network (commit e66965f), against the same lines on plain diodes (commit 9b6b3e5) and the fixed line current of the previous network (commit 52764a4):

| figure | fixed line current | lines that follow I0, plain diodes | the same on 6.9 kohm |
|---|---|---|---|
| tia_split_dev_1 / 2 / 3 / 4 | 0.168 / 0.200 / 0.234 / 0.244 | 0.236 / 0.249 / 0.261 / 0.248 | 0.203 / 0.211 / 0.214 / 0.181 |
| tia_dc_dev_1 / 2 / 3 / 4 | 0.105 / 0.133 / 0.168 / 0.183 | 0.138 / 0.148 / 0.156 / 0.141 | 0.110 / 0.112 / 0.109 / 0.077 |
| plateau_shift_max (10 MHz share) / plateau_shift_dc_max | 0.10 to 0.15 / not measured | 0.042 / 0.019 | 0.0076 / 0.020 |
| np_split_dc_max / np_split_10m_max, I0 from dynbias | not measured | 0.0067 / 0.012 | 0.0044 / 0.022 |
| the same with I0 on its lowest / highest plateau (np_split_dc_lo, _10m_lo / _dc_hi, _10m_hi) | not measured | 0.0067, 0.0093 / 0.0053, 0.013 | 0.0032, 0.012 / 0.0054, 0.023 |
| branch_imbalance_ua | not measured | 0.94 | 0.65 |
| np_lag_ns_max / np_lag_imbalance_ua (at 0.12 V/us) | not measured | 140 ns / 0.86 uA | 74 ns / 0.81 uA |
| stage_diff_max (TIA against CA) | 0.071 | 0.137 | 0.105 |
| split_dev_max | 0.244 | 0.248 | 0.203 |

The lines that follow I0 cut the plateau shift by a factor of three, and the line resistors take it to 0.0076 at tt, 0.0127 at ss_cold and 0.0117 at ff_hot, under the 0.03 of the own row plateau_shift. On plain diodes the DC fractions were the cascade's own at every I0, wider than the old lines made them at the low-gain plateau, so interval 1 and the difference to the CA moved away from the ramp. The resistors narrow the transitions again, so the DC fractions and the 10 MHz shares lie nearer the ramp than on plain diodes. The NMOS against the PMOS share at 10 MHz moved the other way, because the same drop spreads the PMOS steering devices' gm ratio less. What is left is the shape of the transitions, which the staggered stages and the trim law take into account (section Staggered stages).

np_lag_ns_max is taken where line 2 turns from rising to falling (VC = 0.6 V at tt, with and without the resistors). There its response to VC is about a tenth of its largest and its phase is poorly defined, so the figure moves more than the lag it stands for. np_lag_imbalance_ua weighs the delay by the line's slope and is the steadier figure. With the line resistors it is 0.81, 0.64 and 0.94 uA at tt, ss_cold and ff_hot. In the middle of line 5's transition the PMOS line lags the NMOS line by 13 ns at tt, 6 ns at ss_cold and 16 ns at ff_hot. The rise of the imbalance at ff_hot (0.76 uA on plain diodes, run by hand on a reduced copy of the split circuit) comes from the steeper lines, not from a longer delay.

## Laws tried and set aside

| law | split_dev_max (tt) | whole channel (trim testbench, tt) | why it was set aside |
|---|---|---|---|
| first cut: folded pair, fold sinks at 0.97 of the tail in csbn_tia | not measured on this testbench | 1.64 dB after trim | no operating point at ss_cold, clipped tails in one stage only |
| near square-law pair, 24 um by 4 um, 2 um of rppd | 0.307 | not run | transitions far wider than their intervals |
| weak-inversion pair, 100 um by 1 um, 2 to 32 um of rppd, line diodes sized per line | 0.097 (0.098 ss_cold, 0.131 ff_hot) | 1.11 dB after trim, 2.10 dB at 5 MHz, roll-off bow 3.9 dB | width set by 4 n UT, not by the ladder, so it moves 30% over the corners, and dynbias no longer holds the roll-off |
| degenerated pair, unfolded, cascade floors (as built) | 0.244 | 0.94 dB after trim, 1.03 dB before | kept: the best whole-channel figure, and the width follows the ladder |

The two middle rows were cut on branches of this work and are not in the netlists. Their split figures come from the same testbench with ideal references at the tt levels of the channel, which is not the testbench as it now stands.

## Open points

- A share that follows a ramp with sharp corners within 0.03 needs transitions whose tails end within about 20 mV of the interval ends. A degenerated pair has tails of about 3 n UT.
- In the cascade the tail of pair k+1 is the up current of pair k, which is only about 65% of its final value where interval k+1 starts, so each TIA transition is narrow while it turns on and wide while it finishes.
- The line resistors hold the 10 MHz share between the lowest and highest I0 plateau to within 0.013 at the three corners, and the DC fractions now spread with I0 on purpose. The resistor is rppd, so its value follows its own corner and temperature rather than the steering devices' inversion.
- The NMOS and PMOS filter time constants drift apart over the cmim corners (the delay in the middle of a transition is 6 to 16 ns), which sets np_lag_imbalance_ua at ff_hot.
