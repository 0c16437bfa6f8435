Design review
=============

Findings R1 to R11 came from reading the plan against the requirements before any circuit existed, cases C1 to C4 from a second reading of the plan, B1 to B7 from a reading of the second step against the first-cut netlists, and B8 from the trim runs on the extracted core. Each row names the failing case, its severity, the fix or the reason for none, and the testbench or run that covers it. A row whose testbench does not pass yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - tt, VC = 0.1 V: CSBN diodes on vss put M1's drain near 60 mV, so M1 and the CA units lose their Vds and both bandwidth rows fail.
     - serious
     - Every CSBN gate-line diode stands on a buffered foot level (vfoot_n, vfoot_p from bias), sized at the density of the steering devices at I0 = 100 uA.
     - ``op`` bench (Vds - Vdsat of M1, M2 and the on steering devices at VC = 0.1, 0.9, 1.7 V); rows bandwidth_low_gain, bandwidth_high_gain.
   * - R2
     - tt, VC = 1.7 V: M1 and M2 come from separate mirrors, so the one active branch node runs to a rail.
     - serious
     - A common-mode loop senses the branch nodes through 1 Mohm rhigh resistors and injects a correction current into the M2 replica diode, so it trims the M2 gate bias through Rg2.
     - row cm_phase_margin; ``op`` bench prints every branch node.
   * - R3
     - Gate-bias high-pass gives a second TIA unity crossing at low frequency that a margin read near 20 MHz misses.
     - serious
     - Margins are taken over every crossing from 1 kHz. The input resistor is 1 Mohm, which moves the input-node corner to 40 kHz, below the common-mode loop's crossing.
     - rows phase_margin_low_gain, phase_margin_mid_gain, phase_margin_high_gain, startup_settle.
   * - R4
     - ff_hot: at mid-scale codes the ladder top is below 1.5 V, so a one-point trim reads the flat top.
     - serious
     - The trim measures on the widest ladder (codes 0 and 15), solves the ladder scale and offset with the gain law, then picks both codes.
     - ``tgc/tests/test_trim.py`` (mid codes at scale 0.9); ``trim`` bench prints end gains against 70 and 104 dBohm; rows gain_span, gain_error.
   * - R5
     - ss_cold: with mid codes VC = 1.7 V lies inside interval 4, so the high-gain bandwidth reads high.
     - serious
     - The plain testbenches use the narrowest ladder (triml = 15, trimh = 0) and print the 1 MHz gain change from 0.1 to 0.2 V and 1.6 to 1.7 V.
     - rows ladder_end_flat_low, ladder_end_flat_high.
   * - R6
     - ss_cold, out at 1.2 V: ca_out near 2.5 V clips the CA's PMOS output path.
     - serious
     - out sits near 1.0 V with ca_out near 2.0 V (RL returned to vrl = 0.6 vdd).
     - ``op`` bench: margins of the CA output path and the follower; rows function, function_typical.
   * - R7
     - Tails scaled with I0 in one network and fixed in the other, so the stages stop steering together.
     - serious
     - Every steering pair is one cell (csbn_pair) with its tail from the trimmed ladder span current; both networks use the same degeneration.
     - row csbn_fraction_match (``csbn`` bench).
   * - R8
     - ss_cold, most gain: the product of the poles leaves 14.9 MHz, and a 3 times I0 step bows the 10 MHz roll-off.
     - serious
     - dynbias sets I0/10 at 4.4, 5.4, 6.9, 9.7 and 16.1 uA on the plateaus (1 : 1.22 : 1.57 : 2.2 : 3.67).
     - ``ac`` bench (bandwidth at 0.3, 0.9, 1.5 V); ``trim`` bench (roll-off bow).
   * - R9
     - ss_cold, VC = 0.1 V: PMOS pairs cannot drive raised diodes, so they cut off below 0.4 V.
     - serious
     - The pair outputs are folded (NMOS sinks and cascodes at about 0.3 V) before they reach the raised diodes.
     - ``op`` bench (margins of every pair device, tail and fold).
   * - R10
     - tt, 10 MHz, most gain: the resistors alone take more than their share of the noise budget.
     - minor
     - Gate resistors of 500 kohm on 2 pF and a 1 Mohm input resistor; the noise bench prints contributions by group.
     - row noise; ``noise`` bench groups.
   * - R11
     - The CI time estimate counted half the trim points and a short start-up.
     - minor
     - Operating points of the trim sweep are seeded from the point before, and the first cut times one run of each long testbench.
     - timing table in the README.
   * - C1
     - ff_hot: trim moves the ladder ends back, but a pair whose tail is a fixed IREF copy keeps a width 10% short of its interval, so flat gain opens between transitions.
     - serious
     - Every pair tail (csbn_tia, csbn_ca, dynbias) is a copy of the trimmed interpolation-string current from the ladder, across matched rppd, so each width follows its trimmed interval.
     - ``csbn`` bench and row csbn_fraction_match at every corner; rows gain_error and gain_span.
   * - C2
     - The noise row is taken at VC = 1.7 V with one branch conducting, while the highest gain in use is VC = 1.5 V after trim, where gate-line noise moves current between two dividers.
     - serious
     - Own row noise_trimmed: the trim bench runs .noise at VC = 1.5 V with the trimmed codes, 3.0 pA/rtHz at most.
     - row noise_trimmed (pending, 3.11 pA/rtHz at tt, schematic, trim testbench of the ``.ci/run`` on commit 7e2dd6c).
   * - C3
     - Both start-up rows pass with a TIA branch node stuck at a rail, because only the output level is compared with the operating point.
     - serious
     - Own row startup_branch_state compares out and every branch node at the end of the start-up run with the operating point; the settling row includes the branch nodes.
     - rows startup_branch_state, startup_settle.
   * - C4
     - The feedback buffers of the bias block and the ladder have no stability check, and one with 15 degrees at ss_cold would pass every other row.
     - serious
     - Each buffer brings out its loop wire (vfoot_n, vfoot_p, vrl, vlo, vhi and their sense ports), and the loop bench breaks each one.
     - own row buffer_phase_margin (45 degrees, every corner, VC = 0.1, 0.9, 1.7 V).
   * - B1
     - Every corner: the CA steering devices sit at an inversion coefficient of about 1 to 3, so their small-signal split leads the DC fraction by 0.04 to 0.07 of an interval near s = 0.17.
     - serious
     - The split testbench holds one CA interval (csbn_ca, a unit device with both steering devices) at 3 and 9 uA beside the TIA interval, against the same 0.03.
     - ``split`` testbench, own row split_linearity (pending).
   * - B2
     - Every corner: csbn_tia's fold reference diodes were 3% wider than its fold sinks, which clipped 0.03 off both ends of every TIA transition while csbn_ca and dynbias followed s.
     - serious
     - csbn_pair is no longer folded. Each pair device drains into its own NMOS diode and matched mirrors give up and dn, so no output is a difference of two currents and none can clip. csbn_tia, csbn_ca and dynbias use this one cell.
     - ``split`` testbench; own row csbn_fraction_match.
   * - B3
     - tt, 20 samples each trimmed: the 10 um by 2 um fold sinks matched to about 2%, which moved the worst sample 0.26 dB.
     - serious
     - The pair outputs come from 40 um by 8 um mirrors (320 um2 each, about 0.5% at 1 sigma).
     - row gain_error_mismatch.
   * - B4
     - Every corner: a missing divider unit or swapped inner gate lines change no figure at VC = 0.1 or 1.7 V, where one branch conducts, and a missing end unit raises the bandwidth.
     - serious
     - The ac testbench prints the 10 MHz raw span G(1.7 V) / G(0.1 V) and the gain at 0.9 V against the ideal ratio products, and own rows hold each in a window around its designed value.
     - own rows span_window and mid_window; the planted fault divider1_cout_short (divider 1 with a Cout unit too few), which span_window must catch at every corner.
   * - B5
     - Every tgc.toml row: with the drawn core inside tia and tia listed, the listed parent hides the core's layout, so no row would run on the extracted core.
     - serious
     - The TIA is two leaves, tia_core (M1, M2, both steering arrays, the dividers, C1 and C2) and tia_bias (replicas, resistors, common-mode amplifier), both listed in tgc.toml, and tia is gone.
     - ``signoff/tgc.toml`` library with the layout key of tia_core; each run's ``cells.spice`` opens with the core's Magic extraction. ``signoff/tia.toml`` judges its DRC, LVS and bandwidth_extracted.
   * - B6
     - Every corner: once the rows simulate the extracted core, a planted fault that patches only the schematic of tia_core no longer reaches the ac testbench, so divider1_cout_short would pass unseen.
     - serious
     - The divider1_cout_short patch also turns the dropped Cout unit into a dummy in layout/tia_core.py, and the fault rebuilds the core with ``make gds``.
     - ``[[fault]]`` divider1_cout_short in ``signoff/tgc.toml`` (span_window); ``[[fault]]`` cin_to_neighbour in ``signoff/tia.toml`` (LVS).
   * - B7
     - Every corner: the TIA return ratio from the loop testbench peaks near 2 MHz while its phase rises by 180 degrees, which points to a pair of right-half-plane poles of the return ratio. A Bode reading of the margin assumes there are none. On the extracted core the peak is 41.7, 34.9 and 29.6 dB at VC = 0.1, 0.9 and 1.7 V at tt, 38.4 to 30.3 dB at ss_cold and 56.4 to 32.0 dB at ff_hot, between 1.7 and 3.3 MHz.
     - serious
     - The loop testbench counts the clockwise encirclements N of -1 by each return ratio over the whole frequency axis (1 Hz to 1 GHz, mirrored), so Z = N + P, with Z the right-half-plane poles of the closed channel and P those of the return ratio. The count fails rather than guesses where the curve does not close or is sampled too coarsely, and the sweep is refined there. The TIA wire gives N = -2 and every other wire N = 0 at each corner and VC. Perturbed at its operating point by a 10 nA, 10 ns input pulse, the closed channel returns to it at the same corners and points. Over the last 10 us of a 100 us window the output stays 82 dB or more and the input node 81 dB or more below its peak, and the input node settles within 60 dB of its peak 27 to 74 us after the pulse (longest at ss_cold). So Z = 0 and P = -N. The TIA return ratio has exactly the two right-half-plane poles that its phase rise shows, closing the TIA loop stabilises them, and the other loops have none. The TIA phase margins stay as figures of their crossings but do not show stability by themselves. Mismatch samples and the other ladders were not run.
     - ``loop`` testbench (figures nyq_<wire>_<vc>, gated in CI by the own rows tia_nyquist_low, tia_nyquist_mid, tia_nyquist_high at N = -2 and loops_nyquist at 0, all met in ``.ci/run`` on 8c05708) and the record ``runs/stability`` (``make records-stability``, outside CI). The figures here come from the loop testbench on commit f98fa4c (``signoff sim signoff/tgc.toml loop --samples 0`` at tt, ss_cold and ff_hot) and from ``runs/stability`` on commit 920e8e4, both with tia_core from its extraction.
   * - B8
     - ss_cold and the crossings: a gate line of csbn_tia, csbn_ca or dynbias whose pair is steered fully away carries only leakage, so its node has almost no conductance. On the extracted core the operating point at VC = 1.15 V (ss_cold, codes 2 and 1) then fails seeded from 1.1 and 1.125 V and unseeded, and at ss_passive_bcs the idle lines settle after 80 us, so the startup testbench ends with the input node 44 mV from its final value (``make crossings`` on 5930f38).
     - serious
     - Not mended. Keepers of 0.3 nA from the foot nodes hold the idle lines, and with them every ss_cold point converges from its seed, but a line then jumps by about 0.5 V within one 50 mV step of VC, so a third of the seeded points at tt need gmin stepping and the trim testbench takes three times as long (doc/failures.md). The command testbenches retry a failed point unseeded and then from a power-up transient.
     - trim testbench at ss_cold (its fallback points are in the run's folders); ``make crossings``; row crossings in ``signoff/pending``.
