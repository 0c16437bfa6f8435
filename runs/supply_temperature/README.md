# supply_temperature

gain error and span at -10, 27 and 85 C and 3.0, 3.3 and 3.6 V, codes trimmed at 27 C and 3.3 V.

Made by `make records-supply_temperature` (bench/records.py) on commit 8bc8f99, recorded 2026-12-21 07:47 UTC from the kept sim.log. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 1 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml trim --corner tt --samples 0 --at temp=-10,27,85 --at vdd=3.0,3.3,3.6 -j 8 --out build/records/supply_temperature
```

| run | code_low | code_high | span_db | error_db | error_untrimmed_db | rolloff_bow_db |
|---|---|---|---|---|---|---|
| tt temp=-10.0 vdd=3.0 | 3 | 8 | 30.915 | 1.2823 | 1.0764 | 1.1808 |
| tt temp=-10.0 vdd=3.3 | 3 | 8 | 30.901 | 1.2708 | 1.0589 | 1.1535 |
| tt temp=-10.0 vdd=3.6 | 3 | 8 | 30.875 | 1.2642 | 1.029 | 1.0962 |
| tt temp=27.0 vdd=3.0 | 3 | 8 | 30.752 | 1.1519 | 0.90371 | 1.1599 |
| tt temp=27.0 vdd=3.3 | 3 | 8 | 30.746 | 1.1461 | 0.90075 | 1.124 |
| tt temp=27.0 vdd=3.6 | 3 | 8 | 30.72 | 1.1366 | 0.89569 | 1.0504 |
| tt temp=85.0 vdd=3.0 | 3 | 8 | 30.431 | 0.8733 | 0.93512 | 1.2988 |
| tt temp=85.0 vdd=3.3 | 3 | 8 | 30.428 | 0.86556 | 0.9424 | 1.2172 |
| tt temp=85.0 vdd=3.6 | 3 | 8 | 30.411 | 0.85217 | 0.95313 | 1.1761 |

Rows of the configuration as the run judged them:

| row | where | value | unit |
|---|---|---|---|
| gain_span | tt temp=-10.0 vdd=3.0 | 30.9148 | dB |
| gain_span | tt temp=-10.0 vdd=3.3 | 30.9012 | dB |
| gain_span | tt temp=-10.0 vdd=3.6 | 30.8748 | dB |
| gain_span | tt temp=27.0 vdd=3.0 | 30.7515 | dB |
| gain_span | tt temp=27.0 vdd=3.3 | 30.7456 | dB |
| gain_span | tt temp=27.0 vdd=3.6 | 30.7201 | dB |
| gain_span | tt temp=85.0 vdd=3.0 | 30.4308 | dB |
| gain_span | tt temp=85.0 vdd=3.3 | 30.4279 | dB |
| gain_span | tt temp=85.0 vdd=3.6 | 30.4109 | dB |
| gain_error | tt temp=-10.0 vdd=3.0 | 1.28228 | dB |
| gain_error | tt temp=-10.0 vdd=3.3 | 1.27077 | dB |
| gain_error | tt temp=-10.0 vdd=3.6 | 1.26421 | dB |
| gain_error | tt temp=27.0 vdd=3.0 | 1.15187 | dB |
| gain_error | tt temp=27.0 vdd=3.3 | 1.14612 | dB |
| gain_error | tt temp=27.0 vdd=3.6 | 1.13665 | dB |
| gain_error | tt temp=85.0 vdd=3.0 | 0.873302 | dB |
| gain_error | tt temp=85.0 vdd=3.3 | 0.865563 | dB |
| gain_error | tt temp=85.0 vdd=3.6 | 0.852167 | dB |
| noise_trimmed | tt temp=-10.0 vdd=3.0 | 2.99061 | pA/rtHz |
| noise_trimmed | tt temp=-10.0 vdd=3.3 | 3.01419 | pA/rtHz |
| noise_trimmed | tt temp=-10.0 vdd=3.6 | 3.03976 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.0 | 3.16425 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.3 | 3.18593 | pA/rtHz |
| noise_trimmed | tt temp=27.0 vdd=3.6 | 3.21035 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.0 | 3.43313 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.3 | 3.45212 | pA/rtHz |
| noise_trimmed | tt temp=85.0 vdd=3.6 | 3.47289 | pA/rtHz |
| trim_benefit | tt temp=-10.0 vdd=3.0 | -0.205856 | dB |
| trim_benefit | tt temp=-10.0 vdd=3.3 | -0.211573 | dB |
| trim_benefit | tt temp=-10.0 vdd=3.6 | -0.221418 | dB |
| trim_benefit | tt temp=27.0 vdd=3.0 | -0.152122 | dB |
| trim_benefit | tt temp=27.0 vdd=3.3 | -0.14147 | dB |
| trim_benefit | tt temp=27.0 vdd=3.6 | -0.123303 | dB |
| trim_benefit | tt temp=85.0 vdd=3.0 | 0.158904 | dB |
| trim_benefit | tt temp=85.0 vdd=3.3 | 0.156793 | dB |
| trim_benefit | tt temp=85.0 vdd=3.6 | 0.154387 | dB |

The full output of the run is in sim.log.
