# mismatch

100 mismatch samples at tt, each trimmed on its own, with the yield of the 1.0 dB gain-error limit.

Made by `make records-mismatch` (bench/records.py) on commit 02bdeb2, recorded 2026-12-22 00:49 UTC, 41.3 min wall. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml trim --corner tt --samples 100 -j 8 --out build/records/mismatch
```

| run | code_low | code_high | span_db | error_db | error_untrimmed_db |
|---|---|---|---|---|---|
| tt | 4 | 8 | 31.372 | 0.4472 | 1.1114 |
| tt mismatch | 4..5(sigma 0.171) | 5..12(sigma 1.25) | 31.144..32.319(sigma 0.23) | 0.34826..0.93212(sigma 0.0938) |  |

Rows of the configuration as the run judged them:

| row | where | value | unit |
|---|---|---|---|
| gain_span | tt | 31.3719 | dB |
| gain_error | tt | 0.447202 | dB |
| gain_error_mismatch | tt sample 1 | 0.547731 | dB |
| gain_error_mismatch | tt sample 2 | 0.535092 | dB |
| gain_error_mismatch | tt sample 3 | 0.616119 | dB |
| gain_error_mismatch | tt sample 4 | 0.462568 | dB |
| gain_error_mismatch | tt sample 5 | 0.548042 | dB |
| gain_error_mismatch | tt sample 6 | 0.386711 | dB |
| gain_error_mismatch | tt sample 7 | 0.450218 | dB |
| gain_error_mismatch | tt sample 8 | 0.351022 | dB |
| gain_error_mismatch | tt sample 9 | 0.533784 | dB |
| gain_error_mismatch | tt sample 10 | 0.394821 | dB |
| gain_error_mismatch | tt sample 11 | 0.932118 | dB |
| gain_error_mismatch | tt sample 12 | 0.55091 | dB |
| gain_error_mismatch | tt sample 13 | 0.388792 | dB |
| gain_error_mismatch | tt sample 14 | 0.431223 | dB |
| gain_error_mismatch | tt sample 15 | 0.506341 | dB |
| gain_error_mismatch | tt sample 16 | 0.48808 | dB |
| gain_error_mismatch | tt sample 17 | 0.713338 | dB |
| gain_error_mismatch | tt sample 18 | 0.437267 | dB |
| gain_error_mismatch | tt sample 19 | 0.426862 | dB |
| gain_error_mismatch | tt sample 20 | 0.438378 | dB |
| gain_error_mismatch | tt sample 21 | 0.452579 | dB |
| gain_error_mismatch | tt sample 22 | 0.434843 | dB |
| gain_error_mismatch | tt sample 23 | 0.483257 | dB |
| gain_error_mismatch | tt sample 24 | 0.468569 | dB |
| gain_error_mismatch | tt sample 25 | 0.44769 | dB |
| gain_error_mismatch | tt sample 26 | 0.438282 | dB |
| gain_error_mismatch | tt sample 27 | 0.590029 | dB |
| gain_error_mismatch | tt sample 28 | 0.526805 | dB |
| gain_error_mismatch | tt sample 29 | 0.348265 | dB |
| gain_error_mismatch | tt sample 30 | 0.517794 | dB |
| gain_error_mismatch | tt sample 31 | 0.571989 | dB |
| gain_error_mismatch | tt sample 32 | 0.692334 | dB |
| gain_error_mismatch | tt sample 33 | 0.57701 | dB |
| gain_error_mismatch | tt sample 34 | 0.44594 | dB |
| gain_error_mismatch | tt sample 35 | 0.357795 | dB |
| gain_error_mismatch | tt sample 36 | 0.449505 | dB |
| gain_error_mismatch | tt sample 37 | 0.444538 | dB |
| gain_error_mismatch | tt sample 38 | 0.529848 | dB |
| gain_error_mismatch | tt sample 39 | 0.561012 | dB |
| gain_error_mismatch | tt sample 40 | 0.532483 | dB |
| gain_error_mismatch | tt sample 41 | 0.444191 | dB |
| gain_error_mismatch | tt sample 42 | 0.593786 | dB |
| gain_error_mismatch | tt sample 43 | 0.478018 | dB |
| gain_error_mismatch | tt sample 44 | 0.63464 | dB |
| gain_error_mismatch | tt sample 45 | 0.463134 | dB |
| gain_error_mismatch | tt sample 46 | 0.383423 | dB |
| gain_error_mismatch | tt sample 47 | 0.686179 | dB |
| gain_error_mismatch | tt sample 48 | 0.443231 | dB |
| gain_error_mismatch | tt sample 49 | 0.513548 | dB |
| gain_error_mismatch | tt sample 50 | 0.45314 | dB |
| gain_error_mismatch | tt sample 51 | 0.482764 | dB |
| gain_error_mismatch | tt sample 52 | 0.663209 | dB |
| gain_error_mismatch | tt sample 53 | 0.534157 | dB |
| gain_error_mismatch | tt sample 54 | 0.383185 | dB |
| gain_error_mismatch | tt sample 55 | 0.472689 | dB |
| gain_error_mismatch | tt sample 56 | 0.410984 | dB |
| gain_error_mismatch | tt sample 57 | 0.503663 | dB |
| gain_error_mismatch | tt sample 58 | 0.53029 | dB |
| gain_error_mismatch | tt sample 59 | 0.391189 | dB |
| gain_error_mismatch | tt sample 60 | 0.382375 | dB |
| gain_error_mismatch | tt sample 61 | 0.465589 | dB |
| gain_error_mismatch | tt sample 62 | 0.561062 | dB |
| gain_error_mismatch | tt sample 63 | 0.43824 | dB |
| gain_error_mismatch | tt sample 64 | 0.448864 | dB |
| gain_error_mismatch | tt sample 65 | 0.38755 | dB |
| gain_error_mismatch | tt sample 66 | 0.496385 | dB |
| gain_error_mismatch | tt sample 67 | 0.553924 | dB |
| gain_error_mismatch | tt sample 68 | 0.413391 | dB |
| gain_error_mismatch | tt sample 69 | 0.496561 | dB |
| gain_error_mismatch | tt sample 70 | 0.354319 | dB |
| gain_error_mismatch | tt sample 71 | 0.432924 | dB |
| gain_error_mismatch | tt sample 72 | 0.488006 | dB |
| gain_error_mismatch | tt sample 73 | 0.428673 | dB |
| gain_error_mismatch | tt sample 74 | 0.730537 | dB |
| gain_error_mismatch | tt sample 75 | 0.416317 | dB |
| gain_error_mismatch | tt sample 76 | 0.484641 | dB |
| gain_error_mismatch | tt sample 77 | 0.518776 | dB |
| gain_error_mismatch | tt sample 78 | 0.474643 | dB |
| gain_error_mismatch | tt sample 79 | 0.47039 | dB |
| gain_error_mismatch | tt sample 80 | 0.491323 | dB |
| gain_error_mismatch | tt sample 81 | 0.478486 | dB |
| gain_error_mismatch | tt sample 82 | 0.395482 | dB |
| gain_error_mismatch | tt sample 83 | 0.38769 | dB |
| gain_error_mismatch | tt sample 84 | 0.421557 | dB |
| gain_error_mismatch | tt sample 85 | 0.635427 | dB |
| gain_error_mismatch | tt sample 86 | 0.401701 | dB |
| gain_error_mismatch | tt sample 87 | 0.499064 | dB |
| gain_error_mismatch | tt sample 88 | 0.388739 | dB |
| gain_error_mismatch | tt sample 89 | 0.480882 | dB |
| gain_error_mismatch | tt sample 90 | 0.562761 | dB |
| gain_error_mismatch | tt sample 91 | 0.392841 | dB |
| gain_error_mismatch | tt sample 92 | 0.408717 | dB |
| gain_error_mismatch | tt sample 93 | 0.46618 | dB |
| gain_error_mismatch | tt sample 94 | 0.40408 | dB |
| gain_error_mismatch | tt sample 95 | 0.447846 | dB |
| gain_error_mismatch | tt sample 96 | 0.407867 | dB |
| gain_error_mismatch | tt sample 97 | 0.406694 | dB |
| gain_error_mismatch | tt sample 98 | 0.483002 | dB |
| gain_error_mismatch | tt sample 99 | 0.429114 | dB |
| gain_error_mismatch | tt sample 100 | 0.589916 | dB |
| noise_trimmed | tt | 2.61832 | pA/rtHz |
| trim_benefit | tt | 0.664211 | dB |
| trim_codes_inside | tt | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 1 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 2 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 3 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 4 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 5 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 6 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 7 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 8 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 9 | 5.0 |  |
| trim_codes_inside_mismatch | tt sample 10 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 11 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 12 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 13 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 14 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 15 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 16 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 17 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 18 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 19 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 20 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 21 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 22 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 23 | 5.0 |  |
| trim_codes_inside_mismatch | tt sample 24 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 25 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 26 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 27 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 28 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 29 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 30 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 31 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 32 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 33 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 34 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 35 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 36 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 37 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 38 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 39 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 40 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 41 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 42 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 43 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 44 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 45 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 46 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 47 | 3.0 |  |
| trim_codes_inside_mismatch | tt sample 48 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 49 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 50 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 51 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 52 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 53 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 54 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 55 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 56 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 57 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 58 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 59 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 60 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 61 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 62 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 63 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 64 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 65 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 66 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 67 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 68 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 69 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 70 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 71 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 72 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 73 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 74 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 75 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 76 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 77 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 78 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 79 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 80 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 81 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 82 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 83 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 84 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 85 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 86 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 87 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 88 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 89 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 90 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 91 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 92 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 93 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 94 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 95 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 96 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 97 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 98 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 99 | 4.0 |  |
| trim_codes_inside_mismatch | tt sample 100 | 4.0 |  |

Gain-error yield: 100 of 100 samples within 1.0 dB (0 without a figure count as failed); least 0.348 dB, greatest 0.932 dB.

The full output of the run is in sim.log.
