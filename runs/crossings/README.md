# Crossing runs

Made by `make crossings` (bench/crossings.py) on commit 2337d0a, recorded 2026-12-22 01:19 UTC. Transistors, with tia_core from its extraction (signoff prints 'schematic' for these rows, see the row netlist_label of signoff/pending). signoff sim exits 1 when a row is missed.

## ff_hot_low

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.108018 | missed |
| split | 1 | split_linearity | 0.18546 | missed |
| split | 1 | plateau_shift | 0.00602761 | met |
| ac | 1 | bandwidth_low_gain | 94.887 MHz | met |
| ac | 1 | bandwidth_high_gain | 31.3038 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.483257 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.169677 dB | missed |
| ac | 1 | span_window | -1.07292 dB | met |
| ac | 1 | mid_window | 0.465674 dB | met |
| startup | 0 | startup_settle | 13.6523 us | met |
| startup | 0 | startup_state | 1.055e-05 mV | met |
| startup | 0 | startup_branch_state | 2.66785 mV | met |
| loop | 0 | phase_margin_low_gain | 81.6242 deg | met |
| loop | 0 | phase_margin_mid_gain | 96.8139 deg | met |
| loop | 0 | phase_margin_high_gain | 105.718 deg | met |
| loop | 0 | ca_phase_margin | 73.8169 deg | met |
| loop | 0 | cm_phase_margin | 80.8974 deg | met |
| loop | 0 | buffer_phase_margin | 59.5706 deg | met |
| loop | 0 | tia_nyquist_low | 0 | met |
| loop | 0 | tia_nyquist_mid | 0 | met |
| loop | 0 | tia_nyquist_high | 0 | met |
| loop | 0 | loops_nyquist | 0 | met |

## ss_cold_high

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.117269 | missed |
| split | 1 | split_linearity | 0.148488 | missed |
| split | 1 | plateau_shift | 0.012557 | met |
| ac | 1 | bandwidth_low_gain | 111.958 MHz | met |
| ac | 1 | bandwidth_high_gain | 34.1172 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.216274 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.017318 dB | met |
| ac | 1 | span_window | -0.923481 dB | met |
| ac | 1 | mid_window | 1.38538 dB | met |
| startup | 0 | startup_settle | 23.4688 us | met |
| startup | 0 | startup_state | 0.051899 mV | met |
| startup | 0 | startup_branch_state | 4.03064 mV | met |
| loop | 0 | phase_margin_low_gain | 83.3908 deg | met |
| loop | 0 | phase_margin_mid_gain | 97.0255 deg | met |
| loop | 0 | phase_margin_high_gain | 104.781 deg | met |
| loop | 0 | ca_phase_margin | 71.469 deg | met |
| loop | 0 | cm_phase_margin | 84.1631 deg | met |
| loop | 0 | buffer_phase_margin | 52.9026 deg | met |
| loop | 0 | tia_nyquist_low | 0 | met |
| loop | 0 | tia_nyquist_mid | 0 | met |
| loop | 0 | tia_nyquist_high | 0 | met |
| loop | 0 | loops_nyquist | 0 | met |

## ss_passive_bcs

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.117746 | missed |
| split | 1 | split_linearity | 0.185331 | missed |
| split | 1 | plateau_shift | 0.00781746 | met |
| ac | 1 | bandwidth_low_gain | 99.3174 MHz | met |
| ac | 1 | bandwidth_high_gain | 38.3577 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.723947 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.000979841 dB | met |
| ac | 1 | span_window | -0.973738 dB | met |
| ac | 1 | mid_window | 5.0442 dB | missed |
| startup | 1 | startup_settle | 51.4224 us | missed |
| startup | 1 | startup_state | 0.0385843 mV | met |
| startup | 1 | startup_branch_state | 2.2258 mV | met |
| loop | 0 | phase_margin_low_gain | 85.36 deg | met |
| loop | 0 | phase_margin_mid_gain | 97.712 deg | met |
| loop | 0 | phase_margin_high_gain | 103.775 deg | met |
| loop | 0 | ca_phase_margin | 71.7298 deg | met |
| loop | 0 | cm_phase_margin | 85.4137 deg | met |
| loop | 0 | buffer_phase_margin | 57.6293 deg | met |
| loop | 0 | tia_nyquist_low | 0 | met |
| loop | 0 | tia_nyquist_mid | 0 | met |
| loop | 0 | tia_nyquist_high | 0 | met |
| loop | 0 | loops_nyquist | 0 | met |

## ff_passive_wcs

| testbench | exit | row | figure | status |
|---|---|---|---|---|
| op_widest | 0 | op_converges_widest | 0 | met |
| op_mid | 0 | op_converges_mid | 0 | met |
| op_narrowest | 0 | op_converges_narrowest | 0 | met |
| split | 1 | csbn_fraction_match | 0.107998 | missed |
| split | 1 | split_linearity | 0.136596 | missed |
| split | 1 | plateau_shift | 0.0141046 | met |
| ac | 1 | bandwidth_low_gain | 112.763 MHz | met |
| ac | 1 | bandwidth_high_gain | 30.5116 MHz | met |
| ac | 1 | ladder_end_flat_low | 0.112044 dB | missed |
| ac | 1 | ladder_end_flat_high | 0.888663 dB | missed |
| ac | 1 | span_window | -1.10379 dB | met |
| ac | 1 | mid_window | -2.21891 dB | met |
| startup | 0 | startup_settle | 28.0048 us | met |
| startup | 0 | startup_state | 0.0009802 mV | met |
| startup | 0 | startup_branch_state | 3.76523 mV | met |
| loop | 0 | phase_margin_low_gain | 79.5346 deg | met |
| loop | 0 | phase_margin_mid_gain | 95.2295 deg | met |
| loop | 0 | phase_margin_high_gain | 105.901 deg | met |
| loop | 0 | ca_phase_margin | 70.1472 deg | met |
| loop | 0 | cm_phase_margin | 79.2148 deg | met |
| loop | 0 | buffer_phase_margin | 53.3429 deg | met |
| loop | 0 | tia_nyquist_low | 0 | met |
| loop | 0 | tia_nyquist_mid | 0 | met |
| loop | 0 | tia_nyquist_high | 0 | met |
| loop | 0 | loops_nyquist | 0 | met |

## Missed

csbn_fraction_match at ff_hot_low, split_linearity at ff_hot_low, ladder_end_flat_low at ff_hot_low, ladder_end_flat_high at ff_hot_low, csbn_fraction_match at ss_cold_high, split_linearity at ss_cold_high, ladder_end_flat_low at ss_cold_high, csbn_fraction_match at ss_passive_bcs, split_linearity at ss_passive_bcs, ladder_end_flat_low at ss_passive_bcs, mid_window at ss_passive_bcs, startup_settle at ss_passive_bcs, csbn_fraction_match at ff_passive_wcs, split_linearity at ff_passive_wcs, ladder_end_flat_low at ff_passive_wcs, ladder_end_flat_high at ff_passive_wcs
