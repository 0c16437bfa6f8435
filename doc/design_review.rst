Design review
=============

Findings R1 to R11 came from reading the plan against the requirements before any circuit existed, cases C1 to C4 from a second reading of the plan, B1 to B7 from a reading of the second step against the first-cut netlists, B8 from the trim runs on the extracted core, D1 to D6 from a reading of the third step (staggered stages and complementary gate lines) before it was built, and S1 and S2 from runs that judged mismatch samples at the cold corners and power at the trimmed codes. Each row names the failing case, its severity, the fix or the reason for none, and the testbench or run that covers it. A row whose testbench does not pass yet stands in ``signoff/pending``.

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
     - Every CSBN gate-line diode stands on a buffered foot level (vfoot_n, vfoot_p from bias), sized at the density of its steering devices (for the TIA at every I0, since its lines follow I0).
     - ``op`` testbenches (Vds - Vdsat of the conducting steering devices, through copies driven at their terminal voltages because the extracted core renumbers its devices, and every branch node, at VC = 0 to 2.0 V); rows bandwidth_low_gain, bandwidth_high_gain.
   * - R2
     - tt, VC = 1.7 V: M1 and M2 come from separate mirrors, so the one active branch node runs to a rail.
     - serious
     - A common-mode loop senses the branch nodes through 1 Mohm rhigh resistors and injects a correction current into the M2 replica diode, so it trims the M2 gate bias through Rg2.
     - row cm_phase_margin; ``op`` bench prints every branch node.
   * - R3
     - Gate-bias high-pass gives a second TIA unity crossing at low frequency that a margin read near 20 MHz misses.
     - serious
     - Margins are taken over every crossing of a sweep from 1 Hz. The gate RC, the input resistor and the common-mode loop are sized together (netlist/tia_bias.spice): Rin is 500 kohm, Rg1 1 Mohm (Rg1 C1 = 2 us), Rg2 250 kohm (its pole with C2 near 0.3 MHz, above the common-mode crossing), and the common-mode amplifier has 6.2 kohm of degeneration, which moves its crossing up to 55 to 270 kHz. The kept sign-off run (``.ci/run`` on 5d64f2b, core extracted) gives 62.6 degrees at low gain and 68.1 degrees in the common-mode loop at ss_cold. The 1 MHz gain at high gain sits below the passband, so the bandwidth read against it comes out high: at tt the passband peaks near 3 MHz, 2.0 dB above the 1 MHz gain at VC = 1.7 V, and the bandwidth is 24.8 MHz against the peak and 31.9 MHz against the 1 MHz gain (``signoff sim signoff/tgc.toml ac --corner tt --samples 0`` on 3781caa, core extracted).
     - ``loop`` testbench: rows phase_margin_low_gain, phase_margin_mid_gain, phase_margin_high_gain and cm_phase_margin, and the encirclement rows tia_nyquist_low, tia_nyquist_mid, tia_nyquist_high (B7). ``startup`` testbench: rows startup_settle and startup_branch_state. ``ac`` testbench: design figures bw_peak_low_mhz, bw_peak_high_mhz, peak_over_1m_db_low and peak_over_1m_db_high beside rows bandwidth_low_gain and bandwidth_high_gain.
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
     - csbn_pair is unfolded (netlist/csbn_pair.spice). Each pair device drains into its own NMOS diode on vss (40 um by 8 um, low Vgs for the pair's headroom), and matched mirrors with NMOS cascodes give up and dn, so the pair drains sit one NMOS Vgs above vss and only the cascode drains meet the raised diodes. csbn_tia, csbn_ca and dynbias use this one cell (B2).
     - ``op_widest``, ``op_mid`` and ``op_narrowest`` testbenches: Vds - Vdsat of both pair devices, a tail and a diode in each of csbn_tia's four pairs (``margin_pair<k>_*``) at VC = 0 to 2.0 V and every corner, and rows op_converges_widest, op_converges_mid, op_converges_narrowest. ``split`` testbench: rows split_linearity and csbn_fraction_match.
   * - R10
     - tt, 10 MHz, most gain: the resistors alone take more than their share of the noise budget.
     - minor
     - Rg1 is 1 Mohm and Rg2 250 kohm, whose noise stays close to that of two 500 kohm gate resistors, and the input resistor is 500 kohm (R3). The noise testbench prints the contributions by group.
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
     - The loop testbench counts the clockwise encirclements N of -1 by each return ratio over the whole frequency axis (1 Hz to 1 GHz, mirrored), so Z = N + P, with Z the right-half-plane poles of the closed channel and P those of the return ratio. The count fails rather than guesses where the curve does not close or is sampled too coarsely, and the sweep is refined there. The TIA wire gives N = -2 and every other wire N = 0 at each corner and VC. Perturbed at its operating point by a 10 nA, 10 ns input pulse, the closed channel returns to it at the same corners and points. Over the last 10 us of a 100 us window the output stays 82 dB or more and the input node 81 dB or more below its peak, and the input node settles within 60 dB of its peak 27 to 74 us after the pulse (longest at ss_cold). So Z = 0 and P = -N. The TIA return ratio has exactly the two right-half-plane poles that its phase rise shows, closing the TIA loop stabilises them, and the other loops have none. The TIA phase margins stay as figures of their crossings but do not show stability by themselves. Mismatch samples and the other ladders were not run. The pair came from the TIA's own common-mode loop, which with the TIA loop open crossed unity at 1.1 to 1.5 MHz with -7 to +2 degrees, so at ff_hot it fell just into the left half-plane and the count became 0 (doc/failures.md). A 0.2 pF capacitor across Rg2 in tia_bias now gives that loop about 20 degrees at every corner, the return ratio's peak falls to 19 to 31 dB, and its pair lies in the left half-plane everywhere, so P = 0 and N = 0.
     - ``loop`` testbench (figures nyq_<wire>_<vc>, gated in CI by the own rows tia_nyquist_low, tia_nyquist_mid, tia_nyquist_high (N = -2 then, N = 0 since the damping capacitor) and loops_nyquist at 0, all met in ``.ci/run`` on 8c05708) and the record ``runs/stability`` (``make records-stability``, outside CI). The figures here come from the loop testbench on commit f98fa4c (``signoff sim signoff/tgc.toml loop --samples 0`` at tt, ss_cold and ff_hot) and from ``runs/stability`` on commit 920e8e4, both with tia_core from its extraction.
   * - B8
     - ss_cold and the crossings: a gate line of csbn_tia, csbn_ca or dynbias whose pair is steered fully away carries only leakage, so its node has almost no conductance. On the extracted core the operating point at VC = 1.15 V (ss_cold, codes 2 and 1) then fails seeded from 1.1 and 1.125 V and unseeded, and at ss_passive_bcs the idle lines settle after 80 us, so the startup testbench ends with the input node 44 mV from its final value (``make crossings`` on 5930f38). The last TIA line, which no floor reached, also snapped on during a receive ramp and stepped the output by 36 mV (doc/failures.md).
     - serious
     - Every output of every CSBN pair sinks a floor of about 0.025% of I_span, so every gate line and cascade tail carries a defined current at every VC. The TIA lines follow I0 from two I0 arrays, and the pair mirrors are small enough for an idle side to follow a ramp. The operating point at ss_cold, codes 1 and 3, VC = 0.75 V converges from a fresh circuit.
     - op_trim_codes testbench, row op_converges_trim_codes; ramp testbench, own row handover_step; ``make crossings``.
   * - D1
     - Narrowest ladder (triml = 15, trimh = 0), rppd +10%, CA staggered upward: the ladder ends at 1.595 V but the last CA transition reaches 1.767 V, so the gain still rises 1.53 dB from VC = 1.6 to 1.7 V, and the raw span G(1.7 V) / G(0.1 V) moves 1.1 dB, more than a missing Cout unit moves it. Staggered downward, the first CA transition reaches 0.144 V and the gain rises 1.01 dB from 0.1 to 0.2 V.
     - serious
     - The trimmed ladder ends are the outer edges of both stages. The TIA's intervals stop half an outer interval short of the high end, and the CA's start half an outer interval above the low end (ladder taps vref1 to vref4 and vrefc1 to vrefc4). A narrowest ladder of 0.50 to 1.25 V kept the tails of the first and last transitions clear of VC = 0.2 and 1.6 V at every corner, but then the idle gate lines of the narrow ladder started up too slowly at ss_cold (doc/failures.md). The narrowest ladder is 0.32 to 1.40 V, and the flat-end rows stay open in ``signoff/pending``.
     - rows ladder_end_flat_low and ladder_end_flat_high at every corner, with span_window and mid_window (``ac`` testbench).
   * - D2
     - rppd +10%, CA staggered upward: the lowest reachable low end is 0.11 V, so the CA is flat at VC = 0.3 V for every code pair, and the best ladder (0.06 to 1.61 V) pins triml at 0. rppd -10%, CA staggered downward: the best high end is 1.74 V, but trimh = 15 reaches 1.665 V. With the codes pinned, the ideal law and shape give 0.49 to 0.69 dB against the 0.45 dB of the budget.
     - serious
     - The end strings are re-ranged for the staggered law (0.02 to 0.32 V and 1.40 to 2.10 V at the nominal rppd), and a chosen code of 0 or 15 fails an own row. The trim picks code_low 4 or 5 at every corner and code_high 4 at ss_cold (rppd high) to 12 at ff_hot (rppd low). Over the 20 mismatch samples code_low is 4 or 5 at tt and code_high 6 to 11, so every code keeps four codes of room there, while one sample at ff_hot picks code_high 15 (``.ci/run`` on 0d6d2f4).
     - own rows trim_codes_inside (every corner) and trim_codes_inside_mismatch (the samples at tt) on the figure code_inside of the ``trim`` testbench.
   * - D3
     - ss_cold, control sweep at 0.12 V/us, last interval (I0 88 to 147 uA): with a 1 MHz filter on every line and the PMOS lines made from filtered NMOS lines, the PMOS split trails the NMOS split by about 0.05. That leaves 4.4 to 7.4 uA of opposite sign in the two conducting branch nodes, which the common-mode loop cannot remove because it senses their sum, and at about 170 kohm a node moves 0.7 to 1.2 V against about 0.4 V of room.
     - serious
     - The two sides get equal time constants with the steering gate capacitance included: each line is filtered after the split by 330 kohm and about 0.4 pF, the NMOS capacitors are 115 fF larger than the PMOS ones, and the NMOS and PMOS lines come from two equal I0 arrays side by side, so neither is copied from the other behind a filter. A filter once ahead of the split was tried and set aside, because the NMOS diode node still charged behind it and the unfiltered NMOS lines lifted noise_trimmed to 3.13 pA/rtHz (doc/failures.md).
     - ``sweep`` testbench: figure branch_excursion_mv, the largest branch-node excursion during the sweep, gated at ss_cold by own row branch_excursion against the room that op_mid prints there; ``split`` testbench: np_lag_ns_max and np_lag_imbalance_ua, the lag of the NMOS against the PMOS array behind VC at 100 kHz and the current it leaves in a branch node at the sweep's rate; row function.
   * - D4
     - VC = 0.9 V on a 0.2 to 1.6 V ladder, stages staggered: the TIA sits on its 7/7 step while the CA is halfway through its second transition (-2.18 dB), so a model with one y for both stages misses the transistors by about 2.2 dB against the 0.5 dB of model_gain.
     - serious
     - The model keeps separate y for the TIA and the CA, each with its own transition offsets. The CA's offsets are fitted from the block run at each corner against the TIA's references, so they carry the stagger (the block run holds the same ladder codes as the channel run).
     - row model_gain at every corner (``model`` testbench).
   * - D5
     - The budget's TIA-against-CA line would be read by csbn_fraction_match, which compares TIA interval k with CA unit k, half an interval apart once the stages are staggered. The NMOS-against-PMOS line has no testbench, because the split testbench held only the NMOS pair.
     - minor
     - The split testbench holds the PMOS side and prints the NMOS split less the PMOS split at DC and 10 MHz and the DC current that the difference leaves in a branch node (its drains are held, so it prints that current in place of a level; the op testbenches print the branch-node levels of the whole channel). csbn_fraction_match compares the CA share with the TIA share read the designed half interval lower.
     - ``split`` testbench: figures np_split_dc_max, np_split_10m_max and branch_imbalance_ua (the DC current that the NMOS-against-PMOS difference leaves in a branch node), the same difference on the lowest and highest I0 plateau (np_split_dc_lo, np_split_10m_lo, np_split_dc_hi, np_split_10m_hi) and the TIA share's shift between them (own row plateau_shift); row csbn_fraction_match.
   * - D6
     - rppd +10%, mid-scale codes: the control range covers 74% of a 0.213 to 1.830 V ladder, at most 30.9 dB, and 29.1 dB with the stagger (28.8 dB at 85 C), so a 32 dB check before trim fails by construction.
     - minor
     - The span is checked with the codes that the trim picks, at every corner. The trim takes only code pairs whose modelled span is at least 30.5 dB (the limit plus the loss from 27 to 85 C) plus one code step, and of those the one with the least modelled error.
     - row gain_span at every corner (``trim`` testbench); record ``runs/supply_temperature`` (``make records-supply_temperature``, span at -10 to 85 C and 3.0 to 3.6 V).
   * - S1
     - ss_cold and tt at -10 C, 3.0 V, sample 11: an NMOS-against-PMOS line error drives b4 into triode, 1.62 dB.
     - serious
     - csbn_tia's line diodes, copies and resistors at four times the area.
     - rows gain_error_mismatch and gain_error_mismatch_cold.
   * - S2
     - tt, trimmed codes 4 and 7, VC = 1.5 V: 2.457 mW, because the span copies follow the trimmed ladder.
     - minor
     - Cascode-gate copies at I_span/5 and 2.5 uA IREF copies into tia_bias and outbuf.
     - row power (``power`` testbench trims first).
