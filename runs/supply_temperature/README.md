# supply_temperature

gain error and span at -10, 27 and 85 C and 3.0, 3.3 and 3.6 V, codes trimmed at 27 C and 3.3 V.

Made by `make records-supply_temperature` (bench/records.py) on commit 02bdeb2, recorded 2026-12-22 00:22 UTC, 14.2 min wall. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml trim --corner tt --samples 0 --at temp=-10,27,85 --at vdd=3.0,3.3,3.6 -j 8 --out build/records/supply_temperature
```

| run | code_low | code_high | span_db | error_db | error_untrimmed_db | rolloff_bow_db |
|---|---|---|---|---|---|---|
| tt temp=-10.0 vdd=3.0 | 4 | 8 | 31.682 | 0.38271 | 1.0312 | 2.1264 |
| tt temp=-10.0 vdd=3.3 | 4 | 8 | 31.672 | 0.38343 | 1.0336 | 2.1313 |
| tt temp=-10.0 vdd=3.6 | 4 | 8 | 31.645 | 0.38693 | 1.0413 | 2.1288 |
| tt temp=27.0 vdd=3.0 | 4 | 8 | 31.372 | 0.44668 | 1.109 | 2.0015 |
| tt temp=27.0 vdd=3.3 | 4 | 8 | 31.372 | 0.4472 | 1.1114 | 2.0328 |
| tt temp=27.0 vdd=3.6 | 4 | 8 | 31.343 | 0.44966 | 1.1173 | 1.9767 |
| tt temp=85.0 vdd=3.0 | 4 | 8 | 30.847 | 0.52397 | 1.2223 | 1.946 |
| tt temp=85.0 vdd=3.3 | 4 | 8 | 30.843 | 0.52405 | 1.2236 | 1.9009 |
| tt temp=85.0 vdd=3.6 | 4 | 8 | 30.819 | 0.5257 | 1.2277 | 1.8572 |

Rows of the configuration as the run judged them:

| row | where | value | unit |
|---|---|---|---|
| gain_span | tt temp=-10.0 vdd=3.0 | 31.6818 | dB |
| gain_span | tt temp=-10.0 vdd=3.3 | 31.6725 | dB |
| gain_span | tt temp=-10.0 vdd=3.6 | 31.6448 | dB |
| gain_span | tt temp=27.0 vdd=3.0 | 31.3722 | dB |
| gain_span | tt temp=27.0 vdd=3.3 | 31.3719 | dB |
| gain_span | tt temp=27.0 vdd=3.6 | 31.3426 | dB |
| gain_span | tt temp=85.0 vdd=3.0 | 30.8469 | dB |
| gain_span | tt temp=85.0 vdd=3.3 | 30.8434 | dB |
| gain_span | tt temp=85.0 vdd=3.6 | 30.8192 | dB |
| gain_error | tt temp=-10.0 vdd=3.0 | 0.382705 | dB |
| gain_error | tt temp=-10.0 vdd=3.3 | 0.383434 | dB |
| gain_error | tt temp=-10.0 vdd=3.6 | 0.386928 | dB |
| gain_error | tt temp=27.0 vdd=3.0 | 0.446679 | dB |
| gain_error | tt temp=27.0 vdd=3.3 | 0.447202 | dB |
| gain_error | tt temp=27.0 vdd=3.6 | 0.449665 | dB |
| gain_error | tt temp=85.0 vdd=3.0 | 0.523973 | dB |
| gain_error | tt temp=85.0 vdd=3.3 | 0.524047 | dB |
| gain_error | tt temp=85.0 vdd=3.6 | 0.525701 | dB |
| noise_trimmed | tt temp=-10.0 vdd=3.0 | 2.43634 | pA/rtHz |
| noise_trimmed | tt temp=-10.0 vdd=3.3 | 2.44642 | pA/rtHz |
| noise_trimmed | tt temp=-10.0 vdd=3.6 | 2.45534 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.0 | 2.61141 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.3 | 2.61832 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.6 | 2.62227 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.0 | 2.89223 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.3 | 2.89024 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.6 | 2.89215 | pA/rtHz |
| trim_benefit | tt temp=-10.0 vdd=3.0 | 0.648496 | dB |
| trim_benefit | tt temp=-10.0 vdd=3.3 | 0.650176 | dB |
| trim_benefit | tt temp=-10.0 vdd=3.6 | 0.654341 | dB |
| trim_benefit | tt temp=27.0 vdd=3.0 | 0.662349 | dB |
| trim_benefit | tt temp=27.0 vdd=3.3 | 0.664211 | dB |
| trim_benefit | tt temp=27.0 vdd=3.6 | 0.667648 | dB |
| trim_benefit | tt temp=85.0 vdd=3.0 | 0.698277 | dB |
| trim_benefit | tt temp=85.0 vdd=3.3 | 0.699515 | dB |
| trim_benefit | tt temp=85.0 vdd=3.6 | 0.702023 | dB |
| trim_codes_inside | tt temp=-10.0 vdd=3.0 | 4.0 |  |
| trim_codes_inside | tt temp=-10.0 vdd=3.3 | 4.0 |  |
| trim_codes_inside | tt temp=-10.0 vdd=3.6 | 4.0 |  |
| trim_codes_inside | tt temp=27.0 vdd=3.0 | 4.0 |  |
| trim_codes_inside | tt temp=27.0 vdd=3.3 | 4.0 |  |
| trim_codes_inside | tt temp=27.0 vdd=3.6 | 4.0 |  |
| trim_codes_inside | tt temp=85.0 vdd=3.0 | 4.0 |  |
| trim_codes_inside | tt temp=85.0 vdd=3.3 | 4.0 |  |
| trim_codes_inside | tt temp=85.0 vdd=3.6 | 4.0 |  |

The full output of the run is in sim.log.
