# supply_temperature

gain error and span at -10, 27 and 85 C and 3.0, 3.3 and 3.6 V, codes trimmed at 27 C and 3.3 V.

Made by `make records-supply_temperature` (bench/records.py) on commit e98c5cf, recorded 2026-12-21 23:31 UTC, 7.0 min wall. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml trim --corner tt --samples 0 --at temp=-10,27,85 --at vdd=3.0,3.3,3.6 -j 8 --out build/records/supply_temperature
```

| run | code_low | code_high | span_db | error_db | error_untrimmed_db | rolloff_bow_db |
|---|---|---|---|---|---|---|
| tt temp=-10.0 vdd=3.0 | 4 | 8 | 31.38 | 0.59423 | 1.1289 | 1.7455 |
| tt temp=-10.0 vdd=3.3 | 4 | 8 | 31.373 | 0.5787 | 1.1319 | 1.7569 |
| tt temp=-10.0 vdd=3.6 | 4 | 8 | 31.349 | 0.5557 | 1.1403 | 1.7657 |
| tt temp=27.0 vdd=3.0 | 4 | 8 | 31.133 | 0.50622 | 1.1878 | 1.691 |
| tt temp=27.0 vdd=3.3 | 4 | 8 | 31.134 | 0.50731 | 1.191 | 1.7293 |
| tt temp=27.0 vdd=3.6 | 4 | 8 | 31.108 | 0.51037 | 1.1979 | 1.6885 |
| tt temp=85.0 vdd=3.0 | 4 | 8 | 30.673 | 0.56382 | 1.2801 | 1.7337 |
| tt temp=85.0 vdd=3.3 | 4 | 8 | 30.67 | 0.56478 | 1.2827 | 1.6944 |
| tt temp=85.0 vdd=3.6 | 4 | 8 | 30.649 | 0.56724 | 1.2881 | 1.6587 |

Rows of the configuration as the run judged them:

| row | where | value | unit |
|---|---|---|---|
| gain_span | tt temp=-10.0 vdd=3.0 | 31.3802 | dB |
| gain_span | tt temp=-10.0 vdd=3.3 | 31.3728 | dB |
| gain_span | tt temp=-10.0 vdd=3.6 | 31.3495 | dB |
| gain_span | tt temp=27.0 vdd=3.0 | 31.1333 | dB |
| gain_span | tt temp=27.0 vdd=3.3 | 31.1344 | dB |
| gain_span | tt temp=27.0 vdd=3.6 | 31.1084 | dB |
| gain_span | tt temp=85.0 vdd=3.0 | 30.6726 | dB |
| gain_span | tt temp=85.0 vdd=3.3 | 30.6704 | dB |
| gain_span | tt temp=85.0 vdd=3.6 | 30.6488 | dB |
| gain_error | tt temp=-10.0 vdd=3.0 | 0.594225 | dB |
| gain_error | tt temp=-10.0 vdd=3.3 | 0.578699 | dB |
| gain_error | tt temp=-10.0 vdd=3.6 | 0.555702 | dB |
| gain_error | tt temp=27.0 vdd=3.0 | 0.506222 | dB |
| gain_error | tt temp=27.0 vdd=3.3 | 0.507309 | dB |
| gain_error | tt temp=27.0 vdd=3.6 | 0.510373 | dB |
| gain_error | tt temp=85.0 vdd=3.0 | 0.563816 | dB |
| gain_error | tt temp=85.0 vdd=3.3 | 0.564778 | dB |
| gain_error | tt temp=85.0 vdd=3.6 | 0.56724 | dB |
| noise_trimmed | tt temp=-10.0 vdd=3.0 | 2.49222 | pA/rtHz |
| noise_trimmed | tt temp=-10.0 vdd=3.3 | 2.50252 | pA/rtHz |
| noise_trimmed | tt temp=-10.0 vdd=3.6 | 2.51112 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.0 | 2.65514 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.3 | 2.66212 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.6 | 2.66576 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.0 | 2.92219 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.3 | 2.92003 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.6 | 2.92149 | pA/rtHz |
| trim_benefit | tt temp=-10.0 vdd=3.0 | 0.558797 | dB |
| trim_benefit | tt temp=-10.0 vdd=3.3 | 0.578456 | dB |
| trim_benefit | tt temp=-10.0 vdd=3.6 | 0.606979 | dB |
| trim_benefit | tt temp=27.0 vdd=3.0 | 0.681549 | dB |
| trim_benefit | tt temp=27.0 vdd=3.3 | 0.683684 | dB |
| trim_benefit | tt temp=27.0 vdd=3.6 | 0.687473 | dB |
| trim_benefit | tt temp=85.0 vdd=3.0 | 0.716317 | dB |
| trim_benefit | tt temp=85.0 vdd=3.3 | 0.717924 | dB |
| trim_benefit | tt temp=85.0 vdd=3.6 | 0.720839 | dB |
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
