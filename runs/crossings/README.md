# Crossing runs

Made by `make crossings` (bench/crossings.py) on commit bfaa6f2, bfaa6f2 with uncommitted changes, e0e95f9, recorded 2026-12-21 03:25 UTC. Schematic. signoff sim exits 1 when a row is missed.

## ff_hot_low

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.0686874 | missed |
| split | 1 | split_linearity | 0.255966 | missed |
| ac | 1 | bandwidth_low_gain | 100.905 MHz | met |
| ac | 1 | bandwidth_high_gain | 28.2272 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.326974 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.940071 dB | missed |
| ac | 1 | span_window | -1.28907 dB | met |
| ac | 1 | mid_window | -0.181397 dB | met |
| startup | 1 | startup_settle | 25.2823 us | met |
| startup | 1 | startup_state | 0.0506198 mV | met |
| startup | 1 | startup_branch_state | 20.0447 mV | missed |
| loop | 0 | phase_margin_low_gain | 57.5009 deg | met |
| loop | 0 | phase_margin_mid_gain | 78.3764 deg | met |
| loop | 0 | phase_margin_high_gain | 81.9438 deg | met |
| loop | 0 | ca_phase_margin | 78.0096 deg | met |
| loop | 0 | cm_phase_margin | 57.2541 deg | met |
| loop | 0 | buffer_phase_margin | 59.5494 deg | met |

## ss_cold_high

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.0764873 | missed |
| split | 1 | split_linearity | 0.249833 | missed |
| ac | 1 | bandwidth_low_gain | 119.149 MHz | met |
| ac | 1 | bandwidth_high_gain | 30.6741 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.125306 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.321466 dB | missed |
| ac | 1 | span_window | -0.673139 dB | met |
| ac | 1 | mid_window | 0.883223 dB | met |
| startup | 0 | startup_settle | 34.3513 us | met |
| startup | 0 | startup_state | 0.0120588 mV | met |
| startup | 0 | startup_branch_state | 0.557504 mV | met |
| loop | 0 | phase_margin_low_gain | 50.0655 deg | met |
| loop | 0 | phase_margin_mid_gain | 80.1465 deg | met |
| loop | 0 | phase_margin_high_gain | 82.3306 deg | met |
| loop | 0 | ca_phase_margin | 75.3386 deg | met |
| loop | 0 | cm_phase_margin | 50.7514 deg | met |
| loop | 0 | buffer_phase_margin | 52.9028 deg | met |

## ss_passive_bcs

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.0756154 | missed |
| split | 1 | split_linearity | 0.266484 | missed |
| ac | 1 | bandwidth_low_gain | 104.756 MHz | met |
| ac | 1 | bandwidth_high_gain | 32.7256 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.504359 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.0815905 dB | met |
| ac | 1 | span_window | -0.665314 dB | met |
| ac | 1 | mid_window | 3.79481 dB | met |
| startup | 1 | startup_settle | 81.0943 us | missed |
| startup | 1 | startup_state | 0.0919969 mV | met |
| startup | 1 | startup_branch_state | 69.3308 mV | missed |
| loop | 0 | phase_margin_low_gain | 55.3957 deg | met |
| loop | 0 | phase_margin_mid_gain | 84.4588 deg | met |
| loop | 0 | phase_margin_high_gain | 85.3041 deg | met |
| loop | 0 | ca_phase_margin | 76.1619 deg | met |
| loop | 0 | cm_phase_margin | 56.3008 deg | met |
| loop | 0 | buffer_phase_margin | 57.6093 deg | met |

## ff_passive_wcs

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.069929 | missed |
| split | 1 | split_linearity | 0.235754 | missed |
| ac | 1 | bandwidth_low_gain | 119.833 MHz | met |
| ac | 1 | bandwidth_high_gain | 29.9407 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.0722851 dB | met |
| ac | 1 | ladder_end_flat_high | 2.7102 dB | missed |
| ac | 1 | span_window | -1.9681 dB | met |
| ac | 1 | mid_window | -3.07305 dB | met |
| startup | 0 | startup_settle | 46.2776 us | met |
| startup | 0 | startup_state | 0.0066649 mV | met |
| startup | 0 | startup_branch_state | 7.42931 mV | met |
| loop | 0 | phase_margin_low_gain | 53.2872 deg | met |
| loop | 0 | phase_margin_mid_gain | 73.5583 deg | met |
| loop | 0 | phase_margin_high_gain | 76.3095 deg | met |
| loop | 0 | ca_phase_margin | 73.6483 deg | met |
| loop | 0 | cm_phase_margin | 52.5861 deg | met |
| loop | 0 | buffer_phase_margin | 53.343 deg | met |

## Missed

csbn_fraction_match at ff_hot_low, split_linearity at ff_hot_low, ladder_end_flat_low at ff_hot_low, ladder_end_flat_high at ff_hot_low, startup_branch_state at ff_hot_low, csbn_fraction_match at ss_cold_high, split_linearity at ss_cold_high, ladder_end_flat_low at ss_cold_high, ladder_end_flat_high at ss_cold_high, csbn_fraction_match at ss_passive_bcs, split_linearity at ss_passive_bcs, ladder_end_flat_low at ss_passive_bcs, startup_settle at ss_passive_bcs, startup_branch_state at ss_passive_bcs, csbn_fraction_match at ff_passive_wcs, split_linearity at ff_passive_wcs, ladder_end_flat_high at ff_passive_wcs
