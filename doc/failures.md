# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the run that showed them.

## TIA second unity crossing at 70 to 90 kHz with 9 to 48 degrees of margin
- Seen: first-stage loop (Tian probe in the in to in_amp wire, csbn_tia, dynbias and tia with ideal references, tt) had its low-frequency crossing at 70 to 90 kHz with 9.4, 35.3 and 47.9 degrees at VC = 0.1, 0.9 and 1.7 V.
- Cause: with a 100 kohm input resistor the input node turns resistive below 400 kHz, so two high-pass corners (input node and gate bias at 145 kHz) act together with the common-mode loop near the crossing.
- Fix: the input resistor was raised to 1 Mohm (the electrode still returns to vss, now with a 4 us time constant). The margins became 59.8, 76.7 and 73.1 degrees, and the common-mode loop 59 to 77 degrees, in the same run.

## Dead zone and idle-line leak in the TIA gate lines
- Seen: `csbn` bench at tt on the first network, which formed lines 2 to 4 as up(k-1) + dn(k) less a pushed replica current. Without a cascoded replica the transitions opened with a dead zone; with it, idle lines carried 2.6% to 8% of I0 each, varying with VC, and the TIA and CA fractions differed by up to 0.24.
- Cause: the subtraction compares a fold sink at 0.3 V and a tail whose Vds follows the input with a replica at other voltages, and a few percent of error is either a dead zone or a leak.
- Fix: the TIA network became a cascade. The up current of pair k is the tail of pair k+1 and the dn current of pair k is line k, so no line is formed by subtraction. The fractions of the two stages then differed by at most 0.078 (`csbn` bench, tt), set by the product form where neighbouring transitions overlap.

## Every operating point needs gmin stepping
- Seen: each `op` of the whole channel took 1,900 to 3,200 Newton iterations (10 to 20 s) and fell back to dynamic gmin stepping at every corner, VC and code (`op` testbench, tt, 21 points). Raising the direct iteration limit to 2,000 did not let the plain Newton solve finish, so something cycled rather than converged slowly.
- Method: a converged operating point at tt, VC = 0.1 V was given back to the solver as `.nodeset` for every node except a chosen set, so each block started from its real neighbours. A set whose release made the solve fail was reduced node by node to a smallest failing set.
- Cause 1, bias: `{pbias, vcasn}`. The cascode bias was self-biased (vcasn fed pbias through the cascode of the PMOS bias branch and pbias fed vcasn), a loop with a second, zero-current state that needed a start-up device. Fix: the PMOS bias branch is no longer cascoded, so pbias follows iref alone and the start-up device is gone.
- Cause 2, steering networks: `{vcpa2, xcsbn_ca.xpair2.fb}` was the only set that still failed with 1,000 direct iterations. The fold sinks of csbn_ca carry exactly the tail current, so the idle output of a steered pair sits at zero current on the edge of clipping. In csbn_tia the later pairs of the cascade are starved (zero tail) at the gain ends, so their source, fold and tail-diode nodes have no defined state (`{ncas, tail3, xp2.fa, xp2.sa, xp2.sb, xp3.sa, xp3.sb}`).
- Cause 3, the kit's MOS model: the other smallest sets were ordinary cascode and diode nodes fed by a saturated current source (`{spc_in, spi_mid}` in the ladder, `{pi, pu1, vgp}` in the CA, `{b1, dp}` in the TIA). The PSP103 model is compiled Verilog-A, which has no Newton voltage limiting, so from the zero starting point such a node jumps to I/gmin. A single 10 uA source into a 10 um by 2 um sg13_hv_nmos diode needs 168 direct iterations, above ngspice's default of 100, and falls back to gmin stepping. This is not a circuit fault and is left as it is.
- Result: with the fixes of this entry and the next one, every one of the 21 points of the op testbenches converges through gmin stepping without a transient operating point at tt, ss_cold and ff_hot, and at the four crossings (`.ci/run` on commit c16bd9b, `make crossings`).
- Run time: the loop testbench became a command testbench. It solves one operating point for each VC and seeds its 16 injections from it, which took it from 7.5 min to 2.0 min at tt.

## Gain error 1.7 dB after trim (attempt 1 of 3)
- Seen: `trim` bench at tt, 1.71 dB at 10 MHz (3.5 dB at 1 MHz), with the gain rising steeply just after each interval boundary and slowly inside the interval.
- Cause: the signal current divides between two conducting steering devices by their gm, not by their DC currents. In moderate inversion gm follows roughly the square root of the current, so the small-signal share of a branch that is just turning on is far larger than its DC share. A test on the first stage alone with ideal references showed the measured current gain up to 1.5 dB off the gain computed from the DC fractions.
- Tried: longer steering devices (L from 0.5 to 1 um, and 4 um in a test copy) halved the 1 MHz error but did not move the 10 MHz error; wider transitions (degeneration 1.4 times longer) left the error at 1.70 dB and cut the span, so they were reverted.
- Next: steer in weak inversion, or drive the gate lines so that the overdrive, not the current, follows the switching fraction.

## Gain error after trim (attempt 2 of 3)
- Seen: `trim` testbench on the unfolded steering pairs, 0.94 dB after trim at tt (1.03 dB with mid-scale codes, 30.6 dB span) but 1.60 dB at ss_cold, where trim made it worse (1.15 dB with mid-scale codes). With the 34 dB span target of the first cut the tt figure was 1.24 dB after trim against 0.89 dB before.
- Breakdown at tt, from the figures that the testbenches print in the `.ci/run` on commit c16bd9b (schematic). No run isolates one cause, so the table gives each cause's own figure, not its share of the total:

| cause | first cut | attempt 2 | measured by |
|---|---|---|---|
| split shape, TIA | not measured | share 0.17 to 0.24 of an interval from the ramp, DC fraction 0.10 to 0.18 | `split` |
| split shape, CA | not measured | 0.12 to 0.19 | `split` |
| difference between the stages | 0.049 (DC fractions) | 0.071 (10 MHz shares) | `csbn`, `split` |
| ends (trimmed end gains against the model) | 102.2 against 104 dBohm at the high end | 101.5 dBohm, 1.07 dB below the model | `trim` |
| roll-off over VC (10 MHz over 1 MHz) | 1.27 dB bow | 0.79 dB bow | `trim` |
| mismatch (20 samples) | 1.28 to 1.90 dB | 0.87 to 1.24 dB | `trim` with samples |
| total after trim | 1.64 dB | 0.94 dB | `trim` |

- Cause: the share leads its DC fraction (moderate inversion), and the transitions have soft tails that reach past the interval ends once nothing clips them. The gain law of tgc/trim.py is a hard ramp, so the codes that it picks put the ends on those tails at the corners.
- Tried: a 32 dB span target in place of 34 dB (ends further inside the outer intervals), which took tt from 1.24 to 0.94 dB. Two other pair laws were cut and set aside (doc/steering.md).
- Next: a pair whose transition ends within about 20 mV of its interval, or a gain law in tgc/trim.py that carries the measured tails, and a copy of I0 in the TIA line diodes.

## Gain error after trim (attempt 3 of 3)
- Seen: the trim testbench of attempt 2 (`.ci/run` on commit a698041, schematic) gives 0.94 dB at tt, 1.59 dB at ss_cold and 1.14 dB at ff_hot. The deviation from the end-point line is a wave with the period of one interval (about -0.5 dB just before and +0.5 dB after each interval start), and it grows toward the high end, where the last transition flattens before VC = 1.5 V.
- Analysis from the split testbench of the same run (tt, narrowest ladder), in units of the interval from its start: the DC fraction of TIA interval 4 passes 5, 25, 50, 75 and 95% at -0.15, 0.15, 0.50, 0.90 and 1.37, and its 10 MHz share at -0.23, 0.06, 0.50, 1.01 and beyond 1.6. Every TIA transition is 1.3 to 1.7 times its interval between 5 and 95%, and its upper half is longer than its lower half. In the cascade the tail of pair k+1 is the up current of pair k, which is still only about 65% of its final value where interval k+1 starts, so pair k+1 is narrow while it turns on and wide while it finishes. The weak-inversion term of the degenerated pair (about 4 n UT, 0.13 V) is about half of the 0.26 to 0.31 V interval, so the tails cannot be shortened by sizing the degeneration alone.
- A gain law with a soft ramp (softness 0.13) and the share s^k / (s^k + (1 - s)^k) with k = 0.74 fits the measured 10 MHz gain at tt with 0.10 dB rms where the hard ramp leaves 0.35 dB (0.15 against 0.40 dB at ss_cold, 0.13 against 0.48 dB at ff_hot).
- Tried: that law in tgc/trim.py, with the codes chosen for the least modelled bend among those whose modelled span reaches 30.8 dB (trim testbench, schematic, at each corner on a copy of commit 596dfb0). Result: 1.12 dB at tt (codes 3, 8, span 30.9 dB), 1.03 dB at ff_hot (codes 2, 14, span 30.5 dB). At ss_cold the codes 1, 3 put the judged point VC = 0.75 V on an operating point that no method finds (next entry), so the testbench gave no figure there. The modelled bend (0.76 to 0.79 dB) was 0.25 to 0.35 dB below the measured one, so the choice of codes is not reliable to better than the code step. The change was reverted and the hard-ramp trim of attempt 2 stays.
- Reach: with the measured curves of attempt 2, every one of the 256 code pairs was scored (the measured gain remapped along the ladder). The least error for a span of at least 30.2 dB is 0.94 dB at tt, 0.90 dB at ss_cold and 0.78 dB at ff_hot, and for 30.6 dB it is 0.94, 1.32 and 0.96 dB. The 1.0 dB limit is therefore only reached with a span within about 0.3 dB of the 30 dB limit, which the codes, held over supply and temperature, do not keep. The row needs transitions without the cascade's growing tail and with tails shorter than the weak-inversion term allows, for example the reference design's chain in which adjacent gate differences follow each pair's current ratio (Guo et al., "A Pitch-Matched Low-Noise Analog Front-End With Accurate Continuous Time-Gain Compensation for High-Density Ultrasound Transducer Arrays", IEEE JSSC, 2023, Section IV-A). That is a new steering network and is not part of this step. gain_error, gain_error_mismatch and trim_benefit stay pending with their best figures (attempt 2).

## Operating point at ss_cold, codes 1 and 3, VC = 0.75 V
- Seen: in attempt 3 the judged point VC = 0.75 V at ss_cold with codes 1 and 3 failed dynamic and true gmin stepping and source stepping, and the transient operating point did not end. It fails at 0.75 and 0.7500001 V and, through a transient operating point, at 0.74999 and 0.7501 V, and converges through gmin stepping at 0.74, 0.745, 0.75001, 0.755, 0.76 and 0.77 V. Given every node of the converged points at 0.745 or 0.755 V as `.nodeset`, it still fails.
- Leaf by leaf, every port driven at the mean of the 0.745 and 0.755 V solutions: each of the nine leaves converges alone, and so do bias with ladder, csbn_tia with tia_core, and every group of three out of bias, ladder, csbn_tia and dynbias. csbn_tia with tia_core and dynbias fails, although dynbias then has every port driven and shares no free node with the other two. A block that is decoupled from the others changes the outcome, so the failure lies in the path of the solver (the PSP103 model has no Newton limiting, see above) rather than in a loop of the circuit. It is not mended. The op testbenches cover the codes (0, 15), (8, 8) and (15, 0) only, and the point is listed in signoff/pending.

## Seeded operating point lost at ss_cold, VC = 1.6 V, on the extracted core
- Seen: the fault copy of divider1_cout_short on the extracted core, ac testbench at ss_cold (`signoff run signoff/tgc.toml --only faults` on commit 8992233). The point at VC = 1.6 V, seeded from the 1.5 V point, failed gmin stepping, source stepping and the transient operating point.
- Cause: the seed. The same deck without its `.nodeset` lines converges through gmin stepping, and the intact core converges with the seed.
- Fix: the ac testbench solves a point whose seeded operating point fails again without the seed. Points that converge are unchanged. The failed attempt costs about 8 min of that run.

## Trim testbench at ss_cold does not finish on the extracted core
- Seen: the first whole run with every row on the extracted core (`.ci/run` on commit b6877bd). At ss_cold, codes 2 and 1, the judged point VC = 1.15 V lost its seeded operating point and was recovered through a power-up transient, and the point at VC = 1.3 V, seeded from 1.25 V, failed dynamic and true gmin stepping and source stepping, and ngspice's transient operating point did not end before the testbench's time limit. The linearity record met the same two points.
- Analysis: the same deck with the schematic core (no wire estimates) converges from the same seed in 5 s, and with the extracted core and the earlier tia_bias it still fails, so the resizing of tia_bias is not the cause. Without its `.nodeset` lines the deck converges in 141 s, and dropping only the seeds of the core's own nodes does not help. The extracted core holds 283 devices (single fingers, dummies, cap units) against 90 in the schematic, with the same DC circuit, so this is the solver's path again (see the operating point at codes 1 and 3 above).
- Not mended then. The trim testbench had a 12 min limit, so the run went on without it. The cause was found later (the next entry), and with the run-time mend there the testbench finishes at ss_cold in CI (`.ci/run` on 4b2ff4c: 22.6 min, two points solved from a power-up transient).

## Trim at ss_cold: starved gate lines (cause found, keepers not adopted)
- Seen: trim testbench at ss_cold on the extracted core (`signoff sim signoff/tgc.toml trim --corner ss_cold`, commit f3a1899 with the ac analysis keeping its own operating point). VC = 1.15 V, codes 2 and 1, fails seeded from 1.1 and 1.125 V and unseeded (gmin and source stepping included), and converges from a power-up transient only. Its direct solve (without gmin and source stepping) also fails seeded from 1.1375 V and even from its own converged solution: it runs out of iterations while the idle lines vcp1, vcpa1 and vcn1 creep by 0.1 mV an iteration.
- Cause: in csbn_tia, csbn_ca and dynbias a line whose pair is steered fully away carries only the leakage of the pair's output, femtoamperes at -10 C, so its diode node has almost no conductance and its voltage is set by leakage. A test with 1 Gohm from every PMOS line to vfoot_p and every NMOS line to vfoot_n made the same deck converge directly from 1.1375 V and from its own solution in 2.6 s, and unseeded through gmin stepping in 23 s.
- Attempt 1, a floor of 3.7 nA through every line diode: the idle steering devices of the TIA then conduct, because dp sits 0.33 V above vfoot_p at the high-gain end, and the 1 MHz gain at VC = 1.7 V fell by 2.7 dB (ac testbench, tt). Set aside.
- Attempt 2, keepers of 3 nA and then 0.3 nA from the foot nodes that hold each idle line at its foot level: the gains stay within 0.03 dB (trim testbench at tt, gain error 1.142 dB against 1.146 dB) and ss_cold converges at every point without a fallback, but at tt 8 of the 25 judged points and 7 of the 13 untrimmed points then need gmin stepping from their seed, because a line now jumps by about 0.5 V between the keeper level and its active level within one 50 mV step. The trim testbench took 7.7 min against 2.6 min, which the 30 min CI budget cannot carry. Set aside.
- Attempt 3, the 0.3 nA keepers in csbn_tia alone: 3 of the 25 judged points at tt still need gmin stepping (none without keepers, `.ci/run` on 4b2ff4c), and the startup testbench at ss_passive_bcs still ends with the input node 38 mV from its final value (44 mV without). Set aside, so the idle lines also stay as the cause of the crossings entry below.
- Run-time mend instead: ngspice's transient operating point is switched off in the command testbenches, so a failed point ends at once rather than hanging, and a trim point that fails seeded is solved unseeded and then from the power-up transient. The trim testbench's limit is 25 min.

## Start-up settles in 69 us (attempt 1 of 3)
- Seen: `startup` bench at tt, 68.8 us from the supply passing 90% against the 50 us limit. The branch nodes sit near vdd until about 40 us.
- Cause: while vdd ramps, the gate-bias levels rise and push about 1.2 V into the input node through C1 and C2. The 1 Mohm input resistor returns it with a time constant near 10 us, and until then M1 carries up to 70 uA less than M2, which is more than the common-mode loop can absorb (its amplifier moves the M2 replica by at most 2 uA).
- Next: a wider, degenerated common-mode amplifier so the loop holds the branch nodes during the kick, and a faster return of the input node that keeps the low-frequency TIA margin.

## No operating point at ss_cold; branch nodes at the rail
- Seen: every plain testbench at ss_cold failed gmin and source stepping and fell back to a transient operating point. A 60 us power-up transient at ss_cold (3.0 V, -10 C) ended with every TIA branch node near 2.6 V and cm_avg 1.1 V above vcm.
- Cause: M1 and M2 are mirrored from replicas that run at twice their Vds, and at ss_cold the resulting imbalance was larger than the common-mode amplifier could correct (a 4 uA tail, so at most 2 uA into the M2 replica). At tt the amplifier was already near its limit (a 70 mV offset at cm_avg).
- Fix: the amplifier got two 8 uA tails with 25 kohm of degeneration between them, which keeps its transconductance near 20 uS and gives it four times the range. The same transient then settled with the branch nodes between 1.24 and 1.89 V and cm_avg 64 mV above vcm.
- Cause of the remaining failure: at the gain ends the later pairs of the csbn_tia cascade get exactly zero tail current, so their source, fold and tail-diode nodes have no defined state. With a 0.2 uA current held in each cascade tail as a test, the ss_cold operating point at VC = 0.1 V converged (gmin stepping, 1,665 iterations) where it had failed with every method.
- Fix: csbn_pair is no longer folded (each pair device drains into its own NMOS diode, and matched mirrors give up and dn, so nothing clips), and each cascade tail of csbn_tia carries a floor of about 0.5% of the span current. The ss_cold operating points at VC = 0.1 V and at the trim point 0.3 V then converged through gmin stepping, with no transient operating point.

## TIA margin at low gain 48 degrees at ss_cold (attempt 1 of 3)
- Seen: `loop` testbench in the first whole sign-off run that found operating points at ss_cold, 48.3 degrees at VC = 0.1 V against 50 (54.0 at tt, 58.6 at ff_hot). The common-mode loop has 49.0 degrees there.
- Cause: the least margin is at the low-frequency crossing, 44.7 kHz with 48.2 degrees, which the gate-bias high-pass makes with the input node (R3 of the design review). The common-mode loop crosses nearby, at 35.5 kHz with 48.9 degrees, so the two interact. The 40 MHz crossing keeps 85.5 degrees. Figures from the `.ci/run` on commit 39fa1e5, loop testbench at ss_cold, VC = 0.1 V.
- Next: read the crossing frequency and its neighbours from the loop testbench at ss_cold, then size the gate RC, the input resistor and the common-mode loop together as R3 asks.

## TIA margin at low gain at ss_cold (attempt 2 of 3)
- Probed with a reduced copy of the loop testbench (the TIA and common-mode loops only) at ss_cold, VC = 0.1 V. The low TIA crossing and the common-mode loop move together.
- Tried: halving the sense resistors gave 59.6 degrees and a quarter of them 68.7 degrees, but both cut the 1 MHz transimpedance at VC = 1.7 V by 2.1 and 5.3 dB at tt, because Rs loads the branch node inside a loop that has little gain at 1 MHz at high gain. Rg2 at 167 kohm with Rin at 500 kohm and the amplifier's degeneration at 6.2 kohm gave 63.8 degrees, but the noise rose 1.9% and the 1 MHz gain at 1.7 V fell 1.5 dB.
- Fix: Rg1 1 Mohm (Rg1 C1 = 2 us), Rg2 250 kohm (its pole with C2 near 0.3 MHz, above the common-mode crossing), Rin 500 kohm and 6.2 kohm of degeneration in the common-mode amplifier (about 56 uS). The loop testbench (schematic) gives 60.7, 69.4 and 75.7 degrees at ss_cold, tt and ff_hot, and the common-mode loop 66.1, 72.8 and 76.1 degrees, with its highest crossing at 264 kHz. Noise at tt is 1.904 pA/rtHz (1.901 before). The 1 MHz transimpedance at VC = 1.7 V is 0.77 dB lower, which also lifts the high-gain bandwidth figure, which is read against the 1 MHz gain.

## Start-up settles in 55 us at ss_cold (attempt 2 of 3)
- Seen: `startup` testbench, 54.9 us at ss_cold against 50 us (28.8 us at tt, 13.6 us at ff_hot), in the same run. The first cut settled in 46.9 us there.
- Cause, in part: the branch nodes settle last, b4 at 54.9 us, b1 and b5 at 47 us and b3 at 39 us, while out and the supply current settle by 34 us (`.ci/run` on commit 39fa1e5, startup testbench at ss_cold, VC = 0.9 V). The branch nodes end between 1.25 and 2.0 V around a vcm of about 1.5 V, and a branch node that carries little current is held only through its 1 Mohm sense resistor, so its last 20 mV take the sense network's time constant. Why b3 and b4 end that far from vcm was not analysed.
- Next: equal idle currents in the NMOS and PMOS steering devices, or a sense network that holds idle branch nodes harder.

## Start-up at ss_cold (attempt 3 of 3)
- Cause: after the supply ramp the input node holds about 0.9 V pushed in through C1 and C2, which decays through Rin with about 15 us at ss_cold (1 Mohm). Through the gate high-passes that slope starves M1 and M2 (about 36 mV on g1 at 30 us), so the common-mode amplifier sits about 166 mV off and the branch nodes follow it.
- Fix: Rin 500 kohm, with the common-mode loop of the previous entry. The startup testbench (schematic) gives 16.1, 33.7 and 7.2 us at tt, ss_cold and ff_hot.

## Start-up at the crossings: idle gate lines settle last (not mended)
- Seen: copies of the startup testbench at ss_passive_bcs give 81.1 us and a branch node 70.0 mV from its operating point, and at ff_hot_low 20.08 mV against 20 mV (commit 1b41b06 of this work, schematic).
- Cause: 200 us runs show idle csbn_tia gate lines that carry only nanoamperes. At ss_passive_bcs vcn5 rises from 0.30 to 0.96 V between 80 and 105 us and vcp5 falls from 2.66 to 2.28 V, and at ff_hot_low vcn1 rises from 0.29 to 0.75 V between 50 and 130 us, while the input node has settled by 40 us. Their true settle times are 83.7 and 95.8 us.
- The startup testbench takes the last point of its 100 us run as the final value, so a node still moving at 100 us reads as settled. That is why ff_hot_low reads 12.3 us.
- Next: more floor current in the idle gate lines of csbn_tia, or a start-up pull on them, and a startup run long enough to see them settle.
- On the gate lines that follow I0 (every line with a floor, `make crossings` on commit 30bb652), ss_passive_bcs still ends with a branch node 40 mV from its operating point after 100 us, so the idle lines' leakage was not the whole cause. The node that is still moving was not analysed, and the case stays listed in signoff/pending.


## Output step where branch 5 turns on
- Seen: the ramp testbench at tt (decaying tone, codes 3 and 8, commit 2e7e28b, extracted core) gives handover_step_mv = 38.3 at handover_step_vc = 1.259 V, where VC enters interval 4. The baseline of out falls 38.3 mV in one tone period and rises 32.8 mV two periods later, against at most 7.7 mV (near 0.89 V) elsewhere on the ramp. Probe: a transient of VC alone from 1.0 to 1.5 V at the ramp testbench's slope (27.9 mV/us), from the operating point at 1.0 V, with the codes that the trim picks (3 and 8 at tt, 2 and 1 at ss_cold), beside operating points at the same VC (extracted core, commit 52764a4). At tt out moves -31 mV at VC = 1.247 V and then +20 mV, and stays more than 2 mV from its operating points for 0.8 us. In the operating points out moves smoothly, by at most 0.8 mV for 10 mV of VC. The ramp testbench starts at VC = 0.3 V, so its step comes 13 mV of VC later than in the probe.
- Cause: gate line 5 is the up output of the last pair of the csbn_tia cascade. It is the only TIA line that does not carry the tail floor before its interval, so it sits at leakage (13 pA, vcp5 at 2.53 V), and so does the mirror input of that pair (xp4.fb, two 40 um by 8 um gates, 0.82 pF from the charge the transient moved onto it). The pair's b device follows VC (1.4 nA at 1.10 V, 12.7 nA at 1.15 V, 91 nA at 1.20 V, the same in the transient as in the operating points), but to follow the ramp fb must rise about 40 mV/us, which takes about 33 nA. Below that the current only charges fb. At 1.20 V the mirror passes 0.2 nA where the operating point has 91 nA (fb at 0.26 V against 0.48 V), the cascode source of the up output floats up to 0.73 V, and vcp5 stays 0.34 V above its operating point.
- Order at tt, once fb has caught up: the cascode source falls from 0.69 to 0.45 V between 1.225 and 1.232 V (0.27 us), vcp5 falls 0.40 V between 1.231 and 1.250 V (about 0.2 uA into 0.18 pF), and vcn5, copied from vcp5 into an NMOS diode that still carries 14 pA, follows 0.35 us later (0.75 to 1.08 V between 1.241 and 1.250 V). While the PMOS device of branch 5 conducts and its NMOS device does not, b5 rises from 1.71 to 2.17 V, b4 falls 0.17 V and cm_avg rises 47 mV, which reaches out through divider 5 and the CA.
- At ss_cold the same order comes earlier. At 1.18 V the mirror passes 1.8 nA against 121 nA in the b device, vcp5 starts to fall at 1.195 V, vcn5 rises from 0.88 to 1.15 V between 1.206 and 1.214 V, b5 rises 0.40 V and out moves -32 mV and then +20 mV.
- Not the cause: I0 (the i0n mirror, 10.3 to 10.8 uA from 1.22 to 1.26 V at tt), the up and dn lines of dynbias and the CA lines move smoothly through the boundary. Their copies of pair 4 lag as well, but they start from 1 nA with a full I_span tail, catch up between 1.15 and 1.19 V, and move out by less than 1 mV. The lines that turn off at the high end (vcp1 at 2 pA) also sit at leakage but give no step, because a line that turns off is discharged by its own diode.
- Fix: every gate line, and every mirror node that feeds one, must carry a defined current at every VC that scales with I0 and is large enough to follow the ramp (tens of nA for the 0.8 pF mirror input at 40 mV/us). The NMOS and PMOS lines of one branch must also be set together rather than copied in series through a second starved diode, so that neither device of a branch turns on alone. That is a gate-line network in which each line carries such a current and the PMOS lines come from a replica of the NMOS array.

## Pair floors of 0.4% of I_span
- Seen: the first floors on every pair output (a 0.5 um by 10 um sink from a 40 um by 1 um reference carrying I_span) with the gate lines that follow I0. In operating points and 1 and 10 MHz gains of the whole channel at tt with the schematic core (run by hand, VC = 0.1, 0.3, 1.5 and 1.7 V), each idle branch carried 0.42% of I0, and the gain at VC = 1.7 V fell from 106.3 to 100.9 dBohm at 1 MHz and from 107.3 to 105.9 dBohm at 10 MHz, while the gain at 0.1 V rose 1.6 dB at 1 MHz.
- Cause: the narrow, long floor device carries about 3.4 times its W/L ratio of the reference current, about 17 nA. With lines at the steering density an idle line's share reaches its steering device in full, and four idle branches in weak inversion take several percent of the signal.
- Fix: each floor reference is fed with about I_span/40 instead of I_span, so a floor is about 0.025% of I_span. The gains then lie within 0.4 dB at 1 MHz and 0.1 dB at 10 MHz of the same network without floors.

## Gate-line filters of 1 pF slow the lines that turn off
- Seen: sweep testbench at ss_cold (`signoff sim signoff/tgc.toml sweep --corner ss_cold`, extracted core) with 160 kohm and 1 pF on every gate line and both line diodes at I0/40: row function 28.07 dB against 30 dB, and the branch nodes 0.5 to 1.1 V from cm_avg, still moving 3 us after the ramp had ended (branch_excursion 1116 mV).
- Cause: a line that turns off is pulled only by its own diode, whose current falls as the line moves, so the line approaches its idle level along a logarithm with the time constant of the capacitor over a current of a few nA. Meanwhile the idle steering devices keep conducting, the NMOS and PMOS devices unequally, and each branch node takes the difference through its 1 Mohm sense resistor.
- Fix: 330 kohm with 0.25 and 0.33 pF (about 0.4 pF with the gates) and both line diodes at I0/20. The same sweep then gives 30.56 dB and 468 mV (next entries), and noise_trimmed 2.76 pA/rtHz at tt.

## Output step where the lines hand over (attempts 1 to 3)
- Attempt 1, the gate lines that follow I0 with the NMOS lines copied from the PMOS lines and 160 kohm and 1 pF on both: ramp testbench at tt (`signoff sim signoff/tgc.toml ramp --corner tt`, extracted core) handover_step 21.0 mV at VC = 1.29 V, envelope 1.46 dB (3.53 dB on the previous network).
- Attempt 2, 330 kohm and about 0.4 pF, both diodes at I0/20: 17.4 mV at VC = 1.27 V, envelope 1.21 dB. A probe of VC alone at the ramp's slope (1.0 to 1.5 V, tt, run by hand with bench/channel.py) showed the NMOS line 5 moving 100 to 300 ns after the PMOS line. The NMOS line was copied from the PMOS diode, whose current lags while it charges its own filter, and then lagged again behind its own filter. A filter placed once ahead of the split (the NMOS lines copied from the filtered PMOS lines) still left the NMOS diode node charging behind it, gave about 12 mV in the probe, and lifted noise_trimmed to 3.13 pA/rtHz, so it was set aside.
- Attempt 3, two equal I0 arrays, one for each polarity, each line filtered after the split: 8.9 mV at VC = 1.215 V in the ramp testbench at tt, envelope 1.20 dB. The probe showed both lines moving together, and the step left was the snap of the last cascade line: the diode of the up side of the last pair (xp4.fb, 0.82 pF of 40 um by 8 um gates) starts from the floor and cannot follow the ramp until the pair passes about 33 nA (entry above).
- Fix, kept: the pair mirrors are 20 um by 4 um (two fingers) instead of 40 um by 8 um (four fingers), a quarter of the capacitance at the same density, and the NMOS filter capacitors are 115 fF larger than the PMOS ones (a copy of the ramp testbench run by hand on these cells: 3.50 mV at VC = 1.243 V, envelope 1.07 dB, against 8.9 mV with the large mirrors and the same capacitors). The mirrors now match to about 1% instead of 0.5%, which is paid in gain_error_mismatch.

## TIA share still moves with the I0 plateau (attempt 1 of 3)
- Seen: split testbench at tt (`signoff sim signoff/tgc.toml split --corner tt`) on the gate lines that follow I0, with dynbias held on its lowest and highest I0 plateau: the 10 MHz share of TIA intervals 1 and 4 moves by 0.040 and 0.042 between them (plateau_shift_max, own row plateau_shift at 0.03), the DC share by 0.019. With the fixed line current it moved by 0.10 to 0.15.
- Cause: the DC part is the moderate-inversion error of the I0 arrays (I0/20 runs from 0.54 to 1.96 times their diode current) and the difference between the line diodes' Vds and the steering devices'. The larger part is the steering devices themselves. They sit in moderate inversion in the drawn core, so at one DC fraction their gm ratio, which sets the 10 MHz share, changes as I0 moves 3.67 times.
- Next: wider I0 arrays for the DC part, and steering devices nearer weak inversion (wider, which adds gate capacitance to every line and branch and changes the drawn core), or a line law that carries the gm ratio.

## TIA share still moves with the I0 plateau (attempt 2 of 3)
- Breakdown: a reduced copy of the split circuit was run by hand (bias, ladder, csbn_tia, dynbias and the TIA part of bench/split_circuit.spice, schematic). Each plateau is one ngspice session, and the 10 MHz share is taken as the incremental share of a step of plus and minus 0.3 uA at the drains. On the network of attempt 1 it gives 0.0420, 0.0449 and 0.0395 at tt, ss_cold and ff_hot, where the split testbench gives 0.0416, 0.0440 and 0.0404. Zero-volt probes in the array branches show that the I0 arrays' own split moves by 0.016 between the plateaus at the ends of the windows, toward 0.5 on the highest plateau. The copy from the arrays into the steering devices pulls both plateaus about 0.015 toward 0.5 (the Vds of the line diodes against the steering devices), but it adds less than 0.001 to the shift. Matching those Vds would mend the DC deviation of the transitions (tia_dc_dev), not the plateau shift, so it was left out.
- Tried: the I0 arrays and the cascade diodes (XMa, XMb, XMw) at 160 um by 0.5 um, sixteen fingers of 10 um, which keeps their gate area at a quarter of the density. A 0.5 um array splits by its drain levels as well, and these differ by up to 0.5 V between an on and an idle line, so each array drain got a 10 um by 1 um cascode. Its gate comes from two stacked 1 um by 8 um diodes fed with about I_span/40 (1.4 to 1.8 V over the corners). By hand, 320 um by 1 um arrays without cascodes gave 0.0044 (DC) and 0.032 (10 MHz), and the 0.5 um arrays without cascodes 0.0068 and 0.034.
- Seen: split testbench at tt (`signoff sim signoff/tgc.toml split --corner tt --samples 0` on commit dda305a, schematic). plateau_shift_dc_max fell from 0.019 to 0.0037, but plateau_shift_max only from 0.042 to 0.032 (0.027 and 0.032 for intervals 1 and 4). The reduced circuit gives 0.031 at ss_cold and 0.030 at ff_hot. np_lag_ns_max and np_lag_imbalance_ua rose from 139.8 ns and 0.856 uA to 141.7 ns and 0.885 uA.
- Result: the DC part is gone, and the 0.03 that is left is the moderate inversion of the steering devices, which no change of the DC fractions reaches. Row not met. Attempt 3 takes the change back, because its line law takes up the arrays' error too and the lag figures are better without the cascodes.

## TIA share still moves with the I0 plateau (attempt 3 of 3)
- Law: the source transconductance of a MOS device is proportional to its normalised inversion charge q, while its drain current goes as q^2 + q. Two steering devices that carry the fractions x and 1 - x of I0 therefore have a gm ratio nearer to one than x / (1 - x), and more so at a larger I0. Their gm follows the fractions when each gate stands n UT (2 q + ln q) above the common source with q proportional to x. A diode gives the logarithm. The other term is proportional to the line's own fraction and grows with I0.
- Fix: each line diode (XMdp and XMdn) stands on 6.9 kohm of rppd (0.5 um by 13.2 um) in its source, the same value on the PMOS and the NMOS lines (commit e66965f). The drop is the line current times the resistor, up to 55 mV at the highest plateau, and it adds gate drive in proportion to the line's fraction of I0. The current ratio of the steering devices then spreads as I0 rises and their gm ratio stays put. The drop grows linearly with I0 and the charge more slowly, so the law balances the two plateaus rather than holding the share at every I0. The I0 arrays are those of attempt 1 again.
- Sizing, by hand on the reduced circuit: ideal resistors from 2 to 40 kohm on the arrays of attempt 2, then rppd from 3.5 to 8.0 kohm on the arrays of attempt 1, at tt, ss_cold and ff_hot. 6.9 kohm gave the least worst case (0.0070, 0.0118 and 0.0103). On the arrays of attempt 2 the best value, 4.6 kohm, gave 0.0053, 0.0096 and 0.0103, which is no better for 13 more devices, and their cascodes had lengthened the lag. A larger PMOS resistor (6 against 5 kohm, ideal) lowers np_split_10m but raises np_split_dc, which the branch nodes must absorb, so both lines keep one value. With dynbias held at VC = 0.5, 0.9 and 1.3 V (I0 of 51, 74 and 128 uA) the share stays within 0.007 of the lowest plateau's at tt, and at the four crossing corners of bench/crossings.toml the shift is 0.008 to 0.014.
- Seen: split testbench (`signoff sim signoff/tgc.toml split --corner CORNER --samples 0` on e66965f, schematic): plateau_shift_max 0.0076 at tt, 0.0127 at ss_cold and 0.0117 at ff_hot (0.042, 0.044 and 0.040 before), with plateau_shift_dc_max 0.020, 0.020 and 0.019. The DC share now moves between the plateaus on purpose. Row met at all three corners.
- Figures that had to stay, each against the network of attempt 1 (commit 8997911):

| figure | before | attempt 3 | run, netlist |
|---|---|---|---|
| np_lag_ns_max at tt / ss_cold / ff_hot | 139.8 / 196.7 / 61.7 ns | 73.7 / 118.1 / 39.6 ns | split, schematic |
| np_lag_imbalance_ua at tt / ss_cold / ff_hot | 0.856 / 0.928 / 0.755 | 0.813 / 0.640 / 0.935 | split, schematic |
| noise_trimmed at tt | 2.759 pA/rtHz | 2.743 pA/rtHz | trim, extracted core |
| power at tt | 2.375 mW | 2.385 mW | power, extracted core |
| handover_step at tt | 3.50 mV | 3.15 mV | ramp, extracted core |
| branch_excursion at ss_cold | 488 mV | 343 mV | sweep, extracted core |

- The figures before at ss_cold and ff_hot for the lag come from the reduced circuit by hand, which gives the testbench's figures within 0.5 ns and 0.001 uA at tt on both networks and at ff_hot on e66965f. The other figures before are those of the sign-off run on 011227c (runs/signoff), whose netlists are those of 8997911. Every run after is `signoff sim signoff/tgc.toml BENCH --corner CORNER --samples 0` on e66965f.
- np_lag_imbalance_ua rises at ff_hot. The delay of the PMOS against the NMOS line is unchanged (about 16 ns in the middle of line 5), but line 5 now changes faster with VC (505 against 429 uA/V at most). The same delay is 13 ns at tt and 6 ns at ss_cold, which fits the cmim of the filters following its own corner while the steering gates do not.
- Side effects at tt: split_dev_max fell from 0.248 to 0.203 and stage_diff_max from 0.137 to 0.105, gain_error from 1.28 to 1.18 dB (trim testbench), while np_split_10m_max rose from 0.012 to 0.022 and trim_benefit fell from 0.23 to 0.13 dB.
- Next: NMOS and PMOS filter time constants that stay together over the cmim corners, which would lower the lag imbalance at every corner.

## TIA Nyquist count at ff_hot, VC = 0.1 V
- Seen: loop testbench at ff_hot (`signoff sim signoff/tgc.toml loop --corner ff_hot`) on this network: nyq_tia_0p1 = 0 against the -2 that own row tia_nyquist_low holds. Every margin is met (81.7 degrees at VC = 0.1 V), and tt and ss_cold still count -2.
- Cause: the TIA return ratio has a lightly damped pole pair near 2 MHz (a 44 dB peak at tt, 69 dB at ff_hot, 56 dB at ff_hot on the previous network). At tt and ss_cold arg T rises by 180 degrees through the peak, a pair in the right half-plane (P = 2), and the count is -2, so Z = N + P = 0. At ff_hot on this network arg T falls by 180 degrees through the peak, so the pair now lies just in the left half-plane, P = 0, N = 0 and Z = 0 again. The row counts N with P = 2 assumed, so it fails where the pair crosses the axis although the closed loop keeps no right-half-plane pole.
- Probe: the loop testbench at ff_hot on copies of these cells, run by hand. Without the gate-line filter capacitors the peak is 67 dB and the count -2 again; with the 40 um by 8 um pair mirrors of the previous network it stays 69 dB and 0. The pair sits on the imaginary axis within the effect of a few hundred fF on the gate lines, so the count at that point is set by which side it happens to fall on.
- Mended by damping the pair (next entry).

## TIA return ratio: a pole pair on the imaginary axis near 2 MHz
- Seen: loop testbench (`signoff sim signoff/tgc.toml loop --corner C --samples 0`, core extracted) on 8997911. The TIA return ratio peaks at 36.1 to 43.8 dB at tt, 36.1 to 39.5 dB at ss_cold and 41.0 to 69.2 dB at ff_hot, between 1.7 and 3.3 MHz, and the count is -2 or 0 depending on the side of the axis the pair falls on (entry above).
- Probe: the TIA wire's return ratio at VC = 0.1 V on copies of the cells, run by hand, with each other wire of the testbench opened for AC in turn (its sensing side driven from its driving side through a 0.16 Hz low-pass). At ff_hot, opening the common-mode wire removes the peak, and opening any other wire moves it by less than 0.2 dB. With the TIA wire opened in the same way, the common-mode loop crosses unity at 1.10, 1.23 and 1.48 MHz with -7.0, -2.8 and +1.9 degrees of margin at ss_cold, tt and ff_hot.
- Cause: with the TIA loop open, only the common-mode loop holds the branch nodes, and their common-mode capacitance integrates the M2 current. With the pole of Rg2 and C2 near 0.3 MHz that is two integrators, so the loop crosses with its phase near -180 degrees, and a few degrees from the poles above (the gate-line filters among them) decide the side. The TIA return ratio carries that loop's closed poles as its own pair. With the TIA loop closed the common-mode loop crosses at 55 to 270 kHz with 80 degrees or more, and the channel is stable (runs/stability).
- Fix: XCrg2, 0.2 pF of cmim across Rg2, gives the common-mode path a zero near 3 MHz. The open-TIA common-mode loop keeps 20.2 to 20.8 degrees at the three corners (same probe, VC = 0.1 V). In the loop testbench the TIA peak is 19.9 to 31.0 dB at tt, 21.5 to 30.9 dB at ss_cold and 18.7 to 30.2 dB at ff_hot, its phase falls through the peak, and every TIA count is 0, so the rows tia_nyquist_low, mid and high now hold N = 0 with P = 0. TIA margins are 82.2 to 105.2 degrees and the common-mode margins 81.2 degrees or more.
- Cost, at tt on the extracted core: noise rises from 1.98 to 2.04 pA/rtHz and noise_trimmed from 2.76 to 2.82 pA/rtHz, because the noise of the M2 replica, the dynbias output mirror and the common-mode amplifier at i0p now reaches g2. The common-mode path also answers the part of the branch signal that reaches cm_avg, so the transimpedance between 0.3 and 5 MHz falls by up to 0.3, 0.5 and 1.1 dB at VC = 0.1, 0.9 and 1.7 V, most near 2 MHz. At VC = 1.7 V the 3 MHz gain now lies 0.1 dB above the 10 MHz gain instead of 1.0 dB, and the 1 MHz gain 2.0 dB below it instead of 1.3 dB. The 10 MHz gain moves by less than 0.1 dB. Power (2.375 mW), the bandwidths, span_window, mid_window, the trim rows at tt, startup and branch_excursion at ss_cold, handover_step at ff_hot and model_gain keep their verdicts.
- Also tried, with the same probe: a capacitor across the degeneration of the common-mode amplifier (a lead with no noise cost) left peaks of up to 47.6 dB with Rod at 25 kohm and 35.7 dB at 50 kohm, which also lowers the amplifier's low-frequency gm. The same 0.2 pF taken from osa instead of i0p damped more but gave 2.07 pA/rtHz.

## Branch nodes during the sweep at ss_cold
- Seen: sweep testbench at ss_cold, largest distance of a branch node from cm_avg during the 10 us sweep: 702 mV on the previous network against 440 mV of room, 930 and 1116 mV on the first two cuts of this one (lines copied in series through their filters, 1 pF filters), 488 mV as built against the 547.8 mV of room that op_mid now prints at ss_cold (b4 up at VC = 1.5 V).
- Cause: a part is static. With VC held, the conducting branch node sits several hundred mV from cm_avg, because the idle branch nodes sit below it and the common-mode loop holds only the average. The rest is the lag of the NMOS against the PMOS array in the tails of each transition, where the line currents are tens of nA and the diode's 1/gm, not the filter resistor, sets the lag (np_lag_ns_max in the split testbench).
- Fix: the two I0 arrays and the filters after the split (entries above). The own row branch_excursion is met at ss_cold.

## TIA gate lines from parallel pairs
- Tried (commit a66a8e5): every TIA pair steers its own tail of I_span/4 with four times the rdeg (260 and 208 um), so the share above branch j is the fraction of pair j alone instead of the cascade's product. Line 1 is dn1, line 5 is up4, and line j between them is dn(j) less a sourced copy of dn(j-1), built from copies of the line diodes below (4 um by 1 um on vfoot_p), so every copy stands on a line node as its diode does. Line j takes j - 1 floor sinks, of which the copies carry all but one on to the next line, so every line keeps one floor above its interval. The copies into the weak-inversion diodes are four times wider, which keeps I_span in those diodes.
- Seen: at tt, every channel testbench on the extracted TIA core (`signoff sim signoff/tgc.toml BENCH --corner tt --samples 0`), against the cascade on abc8ee2:

| figure | cascade (abc8ee2) | parallel pairs (a66a8e5) |
|---|---|---|
| trim: error_db, codes, span_db with the cascade's SHAPE | 0.696, 3 and 9, 31.83 | 0.676, 3 and 9, 31.66 |
| trim: the same with the SHAPE fitted to this network | | 0.743, 2 and 9, 31.26 |
| trim: TIA shape fitted to the channel gain (softness, stretch, offset) | 0.185, 1.44, -0.016 | 0.277, 1.334, -0.220 |
| trim: CA shape fitted to the channel gain | 0.344, 1.012, 0.106 | 0.385, 0.965, 0.056 |
| split: tia_split_dev_1 / 2 / 3 / 4 | 0.218 / 0.188 / 0.212 / 0.225 | 0.203 / 0.185 / 0.204 / 0.223 |
| split: TIA fractions at 10 MHz, softness and stretch | 0.084, 1.588 | 0.118, 1.588 |
| split: stage_diff_max, np_lag_ns_max | 0.144, 152 ns | 0.130, 40 ns |
| split: np_split_10m_max, plateau_shift_max | 0.012, 0.041 | 0.012, 0.041 |
| power | 2.237 mW | 2.170 mW |

- The ramp testbench on a66a8e5 gave handover_step_mv 2.58 at VC = 1.26 V and envelope_db 0.73 (codes 2 and 9), and noise_trim_pa was 2.57 to 2.58. The corners were not run.
- Cause: the product was not what widens the TIA transitions. The pair fractions at DC are close to the CA's in both forms (a DC sweep of bench/split_circuit.spice run by hand at tt gave fitted stretches of 1.21, 1.11, 1.11 and 1.18 for the cascade and 1.16, 1.08, 1.08 and 1.19 for parallel pairs, every centre within 0.005 of an interval of its reference), and the TIA fractions at 10 MHz have the same stretch in both. The width comes from the gm ratio of the steering devices in moderate inversion (attempt 1 of the gain error entries). What the channel fit shows instead is the TIA transitions about 0.22 of an interval early. The idle lines below their interval carry 0.13 to 0.34% of the line current here against about 0.03% in the cascade, because the copies run at about 0.3 V less source-drain voltage than the diode of the active line, and they may explain the shift. No run isolated it. With the subtracted copies 1% narrower the idle lines carried about 1.3%, and trim gave 0.894 dB (codes 3 and 8, cascade's SHAPE).
- Note that a difference of two full tails at the low-gain end is only as good as the mirror matching (about 1% at 1 sigma). A bias that keeps every difference positive under mismatch would leave idle lines of a few percent, so here a negative difference only stops its node at vfoot_p, where the copies stand. This was not run with mismatch samples.
- Set aside: the cascade stays, with its SHAPE. The parallel pairs save 0.067 mW and cut the NMOS against PMOS lag from 152 to 40 ns, which a later network may want.

## Flat ladder ends against start-up at ss_cold (attempt 1 of 3 on the staggered network)
- Seen: with the end strings re-ranged to 0.02 to 0.50 V and 1.25 to 2.10 V, the narrowest ladder (0.50 to 1.25 V at the nominal rppd) met ladder_end_flat_low and ladder_end_flat_high at every corner (at most 0.05 and 0.02 dB, ac testbench, run by hand on copies of the working tree). The startup testbench at ss_cold (narrowest ladder, VC = 0.9 V) then never settled: the idle branch node b1 ended 227 mV from its operating point after 100 us, and a probe run by hand showed vcn1 and vcp1 starting to slew only after 56 us, at about 17 mV/us.
- Cause: on the narrow ladder I_span is about 2.9 uA, so the floors of the idle cascade line carry about 1 nA. That charges the weak-inversion diode and the two I0-array gates of the idle line (about 0.6 pF) for some 50 us, and the array then slews the line's filter with about 8 nA. A 130 kohm interpolation string with the pair resistors scaled to keep I times R settled in 70 us but lifted power to 2.55 mW, because I0 follows I_span.
- Fix: the strings run 0.02 to 0.32 V and 1.40 to 2.10 V, so the narrowest ladder is 0.32 to 1.40 V and the startup testbench at ss_cold settles in 32 us again. The flat-end rows stay open: the first TIA and the last CA transition reach 0.2 and 1.6 V from that ladder. Next: idle lines that start faster (smaller weak-inversion diodes and arrays, or a start-up current into the idle lines), so that the narrowest ladder can shrink again.

## Branch node at the top of the trimmed sweep (attempt 1 of 3 on the staggered network)
- Seen: sweep testbench at ss_cold (run by hand on the staggered network, codes 4 and 4): branch_excursion_mv 552 at VC = 1.5 V, branch 5, against 540 mV (488 mV on the aligned network). With the narrower 0.50 to 1.25 V strings it was 552 to 589 mV, and 529 to 536 mV with the interpolation string at 130 or 182 kohm.
- Cause: static. The TIA's intervals end half an outer interval below the ladder's high end, so at VC = 1.5 V the TIA has finished its last transition and branch 5 conducts alone, as it does at every gain end. The common-mode loop holds the mean of the five branch nodes, and the four idle nodes sit below it, so the conducting node sits about 550 mV above cm_avg. On the aligned network two branches still shared I0 at 1.5 V. The row compares this distance from cm_avg with 540 mV, the room that op_mid printed at ss_cold measured from the operating level, which already holds the static offset.
- Not mended by this step itself. Next: idle branch nodes held nearer cm_avg (the 1 Mohm averaging resistors of tia_bias set how far they drift), which would also shorten the idle nodes' start-up.
- Mended by the line diodes on source resistors (section "Lines that hold the gm ratio" of doc/steering.md): the sweep testbench at ss_cold gives 338 mV on the staggered network (run by hand on a copy of 4abb374), because the NMOS and PMOS arrays now leave less current in the idle branch nodes.

## Gain error in one mismatch sample (attempt 1 of 3 on the staggered network)
- Seen: `.ci/run` on a clean clone of 650f820, trim testbench at tt with 20 mismatch samples: 19 samples give 0.51 to 0.88 dB after trim, sample 17 gives 1.43 dB (2.79 dB at 5 MHz). Its gain rises 2.4 dB per 50 mV between VC = 1.15 and 1.25 V against about 1.3 dB elsewhere. The same sample on the previous commit stopped the trim testbench, because the shape fit that ran on every sample did not converge on its sweep (the fit now runs only at the corners).
- Cause: in that sample the operating points of the judged sweep put branch node 3 at 0.67 to 0.82 V and branch node 4 at 2.70 to 2.82 V from VC = 0.9 to 1.25 V, against 1.2 to 2.25 V in sample 18. The NMOS and PMOS steering arrays divide I0 slightly differently in each branch (their I0 arrays, line copies and steering devices all mismatch), and a branch node takes up the difference only through its 1 Mohm averaging resistor, while the common-mode loop holds the mean of the five nodes. A difference of about a microampere therefore moves a node by about a volt, until a steering device leaves saturation and its gm, and with it the branch's share, falls.
- Not mended. Lower averaging resistors would hold the nodes but load the branches below a few MHz (the 1 MHz gain already sits 1.3 to 2 dB under the 10 MHz gain at the high-gain end). Next: a branch-node level loop per branch, or arrays whose NMOS and PMOS sides share their devices.
- After the line diodes went onto source resistors (e3b901a), which leave less of the NMOS-against-PMOS difference in the branch nodes (branch_imbalance_ua 0.94 to 0.65 uA at tt, sweep excursion at ss_cold 552 to 338 mV), `.ci/run` gives 0.35 to 0.93 dB over the 20 samples, a new draw because the netlist gained devices. Row gain_error_mismatch met; the cause above is not removed, only its size.

## Mismatch samples at the cold corners (attempt 2 of 3 on the staggered network)
- Seen: trim testbench with 20 samples, each trimmed on its own at 27 C and 3.3 V and judged at ss_cold and at tt, -10 C, 3.0 V (`signoff sim signoff/tgc.toml trim --corner ss_cold`, and own row gain_error_mismatch_cold alone at tt, on 6258483, extracted core). Sample 11 gives 1.53 dB at ss_cold (the other 19 within 0.94 dB) and 1.62 dB at tt, -10 C, 3.0 V (the other 19 within 0.90 dB). The rows had run their samples only at tt, 27 C and 3.3 V, where the worst was 0.93 dB.
- Probe, run by hand: one ngspice session of the whole channel for sample 11 at tt, -10 C, 3.0 V, codes 4 and 8, in 25 mV steps of VC, with a 0 V source in the TIA's output wire. The TIA's own current gain falls from 2.61 to 2.41 dB between VC = 1.075 and 1.125 V and then rises to 7.05 dB at 1.25 V, while the CA's gain rises smoothly. There b4 sits at 2.45 to 2.49 V, 0.16 to 0.2 V below dp (2.65 V), so the PMOS steering device of branch 4 is in triode, and b5 falls from 1.5 to 0.74 V as branch 5 turns on. The nominal die keeps every branch node between 1.31 and 1.97 V. This is the mechanism of the entry above, with less room at 3.0 V.
- Breakdown, with the same probe on copies of the cells that set mm_ok=0 on one group of devices (the other draws unchanged): without the mismatch of csbn_tia the error is 0.62 dB, and without that of tia_core, tia_bias, dynbias, or csbn_ca and ca, it stays at 1.71, 1.76, 1.83 and 1.71 dB. Inside csbn_tia every group takes a share: without the PMOS line diodes 0.50 dB, the PMOS copies of the NMOS lines 0.50, the NMOS line diodes 0.94, the line resistors 0.86, the I0 arrays 0.78, and the cascade copies and diodes 0.63 dB. The line devices were 4 um by 1 um (PMOS, about 2.3 mV of Vth at 1 sigma) and 2 um by 1 um (NMOS, about 5 mV), against 80 um by 1 um in the I0 arrays.
- Fix: every line diode, copy and source resistor of csbn_tia, and the cascade copies, at four times the area for the same W/L (PMOS 8 um by 2 um, NMOS line diodes 4 um by 2 um, rppd 1 um by 26.4 um). No current changes. The devices keep their order in the netlist, so each sample keeps its normalised draw: sample 11 then gives 0.54 dB at tt, -10 C, 3.0 V, with its branch nodes between 0.72 and 2.29 V, and the nominal die 0.36 against 0.38 dB (same probe).
- Result, trim testbench with samples on the netlists of 5b59f7a (`signoff sim ... trim --corner C`): 0.33 to 0.64 dB at tt, 0.29 to 0.64 dB at ss_cold, 0.46 to 0.75 dB at ff_hot, and 0.34 to 0.77 dB at tt, -10 C, 3.0 V. The kept sign-off run on 0d6d2f4, which adds the power changes of the next entry, gives 0.34 to 0.64, 0.28 to 0.65, 0.46 to 0.75 and 0.34 to 0.78 dB. Rows gain_error_mismatch and gain_error_mismatch_cold met.
- Left: a branch node still takes the NMOS-against-PMOS difference through its 1 Mohm averaging resistor, so the margin rests on matching alone.

## Power at the trimmed codes
- Seen: the power testbench read the narrowest ladder (codes 15 and 0) at VC = 0.1, 0.9 and 1.7 V, 2.36 mW at tt. With the codes that the trim picks (4 and 7) over VC = 0.3 to 1.5 V it gives 2.457 mW at VC = 1.5 V against 2.4 mW (`signoff sim signoff/tgc.toml power --corner tt` on fb1e7fa, extracted core).
- Cause: about fifteen times I_span follows the trimmed span (the pair tails, their mirrors and the span copies), and the trimmed ladder is 1.67 V wide against 1.08 V for the narrowest one, so I_span is 5.8 uA against 3.9 uA. Two of those copies, a full I_span each in csbn_tia and dynbias, only set a cascode gate. A block-by-block split of the supply current at VC = 1.5 V (an operating point run by hand with a 0 V source in each block's supply) also showed the 10 uA reference diode that each IREF copy ends in.
- Fix: the cascode-gate copies of csbn_tia and dynbias carry I_span/5 (4 um by 8 um, into a 1 um by 10 um diode at the old density), and the IREF copies into tia_bias and outbuf are 2.5 uA, with their reference diodes a quarter as wide. Power testbench at tt: 2.367 mW (codes 4 and 7), noise 2.025 against 2.024 pA/rtHz (noise testbench).
- Tried and set aside: a 2.5 uA copy into the CA as well, which gave 2.323 mW but raised the input noise to 2.166 pA/rtHz, because the CA's bias currents set its input noise and the TIA's current gain is at most 11/3; a 2.5 uA copy into dynbias, 2.344 mW with 2.028 pA/rtHz.
