# Crossing runs

Made by `make crossings` (bench/crossings.py) on commit 30bb652, recorded 2026-12-21 18:26 UTC. Transistors, with tia_core from its extraction (signoff prints 'schematic' for these rows, see the row netlist_label of signoff/pending). signoff sim exits 1 when a row is missed.

## ff_hot_low

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.13249 | missed |
| split | 1 | split_linearity | 0.263888 | missed |
| split | 1 | plateau_shift | 0.0413161 | missed |
| ac | 1 | bandwidth_low_gain | 94.0828 MHz | met |
| ac | 1 | bandwidth_high_gain | 32.059 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.857695 dB | missed |
| ac | 1 | ladder_end_flat_high | 1.31916 dB | missed |
| ac | 1 | span_window | -1.27253 dB | met |
| ac | 1 | mid_window | -0.237713 dB | met |
| startup | 0 | startup_settle | 14.0379 us | met |
| startup | 0 | startup_state | 0.00060726 mV | met |
| startup | 0 | startup_branch_state | 6.9754 mV | met |
| loop | 0 | phase_margin_low_gain | 81.3301 deg | met |
| loop | 0 | phase_margin_mid_gain | 95.1519 deg | met |
| loop | 0 | phase_margin_high_gain | 104.275 deg | met |
| loop | 0 | ca_phase_margin | 74.4064 deg | met |
| loop | 0 | cm_phase_margin | 80.7373 deg | met |
| loop | 0 | buffer_phase_margin | 59.5709 deg | met |
| loop | 0 | tia_nyquist_low | -2 | met |
| loop | 0 | tia_nyquist_mid | -2 | met |
| loop | 0 | tia_nyquist_high | -2 | met |
| loop | 0 | loops_nyquist | 0 | met |

## ss_cold_high

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.141938 | missed |
| split | 1 | split_linearity | 0.251038 | missed |
| split | 1 | plateau_shift | 0.043038 | missed |
| ac | 1 | bandwidth_low_gain | 110.302 MHz | met |
| ac | 1 | bandwidth_high_gain | 34.3482 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.500526 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.483692 dB | missed |
| ac | 1 | span_window | -1.05282 dB | met |
| ac | 1 | mid_window | 0.790857 dB | met |
| startup | 0 | startup_settle | 20.7461 us | met |
| startup | 0 | startup_state | 0.0145712 mV | met |
| startup | 0 | startup_branch_state | 5.25695 mV | met |
| loop | 0 | phase_margin_low_gain | 81.1106 deg | met |
| loop | 0 | phase_margin_mid_gain | 95.0267 deg | met |
| loop | 0 | phase_margin_high_gain | 104.065 deg | met |
| loop | 0 | ca_phase_margin | 72.0875 deg | met |
| loop | 0 | cm_phase_margin | 83.2098 deg | met |
| loop | 0 | buffer_phase_margin | 52.9027 deg | met |
| loop | 0 | tia_nyquist_low | -2 | met |
| loop | 0 | tia_nyquist_mid | -2 | met |
| loop | 0 | tia_nyquist_high | -2 | met |
| loop | 0 | loops_nyquist | 0 | met |

## ss_passive_bcs

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.140556 | missed |
| split | 1 | split_linearity | 0.271098 | missed |
| split | 1 | plateau_shift | 0.0428741 | missed |
| ac | 1 | bandwidth_low_gain | 97.3735 MHz | met |
| ac | 1 | bandwidth_high_gain | 38.3966 MHz | met |
| ac | 1 | ladder_end_flat_low | 1.17384 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.021171 dB | met |
| ac | 1 | span_window | -1.06386 dB | met |
| ac | 1 | mid_window | 3.66179 dB | met |
| startup | 1 | startup_settle | 1 of 1 runs gave no value: at ss_passive_bcs, the post of bench startup exited with 1: tgc.errors.MeasurementError: x ends -0.0401 from final, outside tol 0.02: never settles; see build/signoff/crossings.sim.startup/spec/startup/ss_passive_bcs/post.log | not measured |
| startup | 1 | startup_state | 1 of 1 runs gave no value: at ss_passive_bcs, the post of bench startup exited with 1: tgc.errors.MeasurementError: x ends -0.0401 from final, outside tol 0.02: never settles; see build/signoff/crossings.sim.startup/spec/startup/ss_passive_bcs/post.log | not measured |
| startup | 1 | startup_branch_state | 1 of 1 runs gave no value: at ss_passive_bcs, the post of bench startup exited with 1: tgc.errors.MeasurementError: x ends -0.0401 from final, outside tol 0.02: never settles; see build/signoff/crossings.sim.startup/spec/startup/ss_passive_bcs/post.log | not measured |
| loop | 0 | phase_margin_low_gain | 83.6137 deg | met |
| loop | 0 | phase_margin_mid_gain | 95.9995 deg | met |
| loop | 0 | phase_margin_high_gain | 102.302 deg | met |
| loop | 0 | ca_phase_margin | 72.1619 deg | met |
| loop | 0 | cm_phase_margin | 84.5701 deg | met |
| loop | 0 | buffer_phase_margin | 57.6296 deg | met |
| loop | 0 | tia_nyquist_low | -2 | met |
| loop | 0 | tia_nyquist_mid | -2 | met |
| loop | 0 | tia_nyquist_high | -2 | met |
| loop | 0 | loops_nyquist | 0 | met |

## ff_passive_wcs

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.135142 | missed |
| split | 1 | split_linearity | 0.239687 | missed |
| split | 1 | plateau_shift | 0.0407426 | missed |
| ac | 1 | bandwidth_low_gain | 112.209 MHz | met |
| ac | 1 | bandwidth_high_gain | 36.1703 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.279083 dB | missed |
| ac | 1 | ladder_end_flat_high | 1.70232 dB | missed |
| ac | 1 | span_window | -1.81168 dB | met |
| ac | 1 | mid_window | -3.18809 dB | met |
| startup | 0 | startup_settle | 29.5756 us | met |
| startup | 0 | startup_state | 0.0025858 mV | met |
| startup | 0 | startup_branch_state | 11.4256 mV | met |
| loop | 0 | phase_margin_low_gain | 78.8507 deg | met |
| loop | 0 | phase_margin_mid_gain | 93.5007 deg | met |
| loop | 0 | phase_margin_high_gain | 101.841 deg | met |
| loop | 0 | ca_phase_margin | 70.9502 deg | met |
| loop | 0 | cm_phase_margin | 78.7349 deg | met |
| loop | 0 | buffer_phase_margin | 53.343 deg | met |
| loop | 0 | tia_nyquist_low | -2 | met |
| loop | 0 | tia_nyquist_mid | -2 | met |
| loop | 0 | tia_nyquist_high | -2 | met |
| loop | 0 | loops_nyquist | 0 | met |

## Missed

csbn_fraction_match at ff_hot_low, split_linearity at ff_hot_low, plateau_shift at ff_hot_low, ladder_end_flat_low at ff_hot_low, ladder_end_flat_high at ff_hot_low, csbn_fraction_match at ss_cold_high, split_linearity at ss_cold_high, plateau_shift at ss_cold_high, ladder_end_flat_low at ss_cold_high, ladder_end_flat_high at ss_cold_high, csbn_fraction_match at ss_passive_bcs, split_linearity at ss_passive_bcs, plateau_shift at ss_passive_bcs, ladder_end_flat_low at ss_passive_bcs, startup_settle at ss_passive_bcs, startup_state at ss_passive_bcs, startup_branch_state at ss_passive_bcs, csbn_fraction_match at ff_passive_wcs, split_linearity at ff_passive_wcs, plateau_shift at ff_passive_wcs, ladder_end_flat_low at ff_passive_wcs, ladder_end_flat_high at ff_passive_wcs
