# Crossing runs

Made by `make crossings` (bench/crossings.py) on commit 5930f38, 5930f38 with uncommitted changes, recorded 2026-12-21 12:27 UTC. Transistors, with tia_core from its extraction (signoff prints 'schematic' for these rows, see the row netlist_label of signoff/pending). signoff sim exits 1 when a row is missed.

## ff_hot_low

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.0686874 | missed |
| split | 1 | split_linearity | 0.255895 | missed |
| ac | 1 | bandwidth_low_gain | 96.1321 MHz | met |
| ac | 1 | bandwidth_high_gain | 30.382 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.31643 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.976844 dB | missed |
| ac | 1 | span_window | -1.53331 dB | met |
| ac | 1 | mid_window | -0.319003 dB | met |
| startup | 0 | startup_settle | 13.8426 us | met |
| startup | 0 | startup_state | 0.0502224 mV | met |
| startup | 0 | startup_branch_state | 19.9967 mV | met |
| loop | 0 | phase_margin_low_gain | 75.4163 deg | met |
| loop | 0 | phase_margin_mid_gain | 94.5383 deg | met |
| loop | 0 | phase_margin_high_gain | 103.648 deg | met |
| loop | 0 | ca_phase_margin | 74.9313 deg | met |
| loop | 0 | cm_phase_margin | 76.6283 deg | met |
| loop | 0 | buffer_phase_margin | 59.5519 deg | met |

## ss_cold_high

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.0764873 | missed |
| split | 1 | split_linearity | 0.249833 | missed |
| ac | 1 | bandwidth_low_gain | 113.362 MHz | met |
| ac | 1 | bandwidth_high_gain | 32.2491 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.111728 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.34069 dB | missed |
| ac | 1 | span_window | -1.00595 dB | met |
| ac | 1 | mid_window | 0.727307 dB | met |
| startup | 0 | startup_settle | 19.8519 us | met |
| startup | 0 | startup_state | 0.0121128 mV | met |
| startup | 0 | startup_branch_state | 0.575539 mV | met |
| loop | 0 | phase_margin_low_gain | 65.3233 deg | met |
| loop | 0 | phase_margin_mid_gain | 94.5774 deg | met |
| loop | 0 | phase_margin_high_gain | 104.314 deg | met |
| loop | 0 | ca_phase_margin | 72.854 deg | met |
| loop | 0 | cm_phase_margin | 70.3989 deg | met |
| loop | 0 | buffer_phase_margin | 52.9028 deg | met |

## ss_passive_bcs

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.0756154 | missed |
| split | 1 | split_linearity | 0.266454 | missed |
| ac | 1 | bandwidth_low_gain | 100.663 MHz | met |
| ac | 1 | bandwidth_high_gain | 37.1855 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.465457 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.0503668 dB | met |
| ac | 1 | span_window | -0.985552 dB | met |
| ac | 1 | mid_window | 3.63763 dB | met |
| startup | 1 | startup_settle | 1 of 1 runs gave no value: at ss_passive_bcs, the post of bench startup exited with 1: tgc.errors.MeasurementError: x ends -0.04439 from final, outside tol 0.02: never settles; see build/signoff/crossings.sim.startup/spec/startup/ss_passive_bcs/post.log | not measured |
| startup | 1 | startup_state | 1 of 1 runs gave no value: at ss_passive_bcs, the post of bench startup exited with 1: tgc.errors.MeasurementError: x ends -0.04439 from final, outside tol 0.02: never settles; see build/signoff/crossings.sim.startup/spec/startup/ss_passive_bcs/post.log | not measured |
| startup | 1 | startup_branch_state | 1 of 1 runs gave no value: at ss_passive_bcs, the post of bench startup exited with 1: tgc.errors.MeasurementError: x ends -0.04439 from final, outside tol 0.02: never settles; see build/signoff/crossings.sim.startup/spec/startup/ss_passive_bcs/post.log | not measured |
| loop | 0 | phase_margin_low_gain | 76.2374 deg | met |
| loop | 0 | phase_margin_mid_gain | 95.6348 deg | met |
| loop | 0 | phase_margin_high_gain | 101.786 deg | met |
| loop | 0 | ca_phase_margin | 72.56 deg | met |
| loop | 0 | cm_phase_margin | 82.6272 deg | met |
| loop | 0 | buffer_phase_margin | 57.6103 deg | met |

## ff_passive_wcs

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.069929 | missed |
| split | 1 | split_linearity | 0.235754 | missed |
| ac | 1 | bandwidth_low_gain | 114.208 MHz | met |
| ac | 1 | bandwidth_high_gain | 30.8571 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.0690871 dB | met |
| ac | 1 | ladder_end_flat_high | 2.45999 dB | missed |
| ac | 1 | span_window | -2.22196 dB | met |
| ac | 1 | mid_window | -3.21231 dB | met |
| startup | 0 | startup_settle | 28.1792 us | met |
| startup | 0 | startup_state | 0.0064432 mV | met |
| startup | 0 | startup_branch_state | 7.45317 mV | met |
| loop | 0 | phase_margin_low_gain | 66.4204 deg | met |
| loop | 0 | phase_margin_mid_gain | 92.6055 deg | met |
| loop | 0 | phase_margin_high_gain | 102.987 deg | met |
| loop | 0 | ca_phase_margin | 71.8961 deg | met |
| loop | 0 | cm_phase_margin | 66.5835 deg | met |
| loop | 0 | buffer_phase_margin | 53.343 deg | met |

## Missed

csbn_fraction_match at ff_hot_low, split_linearity at ff_hot_low, ladder_end_flat_low at ff_hot_low, ladder_end_flat_high at ff_hot_low, csbn_fraction_match at ss_cold_high, split_linearity at ss_cold_high, ladder_end_flat_low at ss_cold_high, ladder_end_flat_high at ss_cold_high, csbn_fraction_match at ss_passive_bcs, split_linearity at ss_passive_bcs, ladder_end_flat_low at ss_passive_bcs, startup_settle at ss_passive_bcs, startup_state at ss_passive_bcs, startup_branch_state at ss_passive_bcs, csbn_fraction_match at ff_passive_wcs, split_linearity at ff_passive_wcs, ladder_end_flat_high at ff_passive_wcs
