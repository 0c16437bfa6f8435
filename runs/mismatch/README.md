# mismatch

100 mismatch samples at tt, each trimmed on its own, with the yield of the 1.0 dB gain-error limit.

Made by `make records-mismatch` (bench/records.py) on commit e45c589, recorded 2026-12-21 12:59 UTC, 32.3 min wall. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 1 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml trim --corner tt --samples 100 -j 8 --out build/records/mismatch
```

| run | code_low | code_high | span_db | error_db | error_untrimmed_db |
|---|---|---|---|---|---|
| tt | 3 | 8 | 30.746 | 1.1461 | 0.90075 |
| tt mismatch | 2..4(sigma 0.367) | 2..13(sigma 1.77) | 30.189..31.37(sigma 0.192) | 0.89028..1.5192(sigma 0.117) |  |

Rows of the configuration as the run judged them:

| row | where | value | unit |
|---|---|---|---|
| gain_span | tt | 30.7456 | dB |
| gain_error | tt | 1.14612 | dB |
| gain_error_mismatch | tt sample 1 | 0.946254 | dB |
| gain_error_mismatch | tt sample 2 | 1.08835 | dB |
| gain_error_mismatch | tt sample 3 | 1.14229 | dB |
| gain_error_mismatch | tt sample 4 | 1.14218 | dB |
| gain_error_mismatch | tt sample 5 | 1.19779 | dB |
| gain_error_mismatch | tt sample 6 | 1.10958 | dB |
| gain_error_mismatch | tt sample 7 | 1.2335 | dB |
| gain_error_mismatch | tt sample 8 | 1.17156 | dB |
| gain_error_mismatch | tt sample 9 | 1.31495 | dB |
| gain_error_mismatch | tt sample 10 | 1.24287 | dB |
| gain_error_mismatch | tt sample 11 | 1.06065 | dB |
| gain_error_mismatch | tt sample 12 | 1.07962 | dB |
| gain_error_mismatch | tt sample 13 | 1.32833 | dB |
| gain_error_mismatch | tt sample 14 | 1.08479 | dB |
| gain_error_mismatch | tt sample 15 | 1.18489 | dB |
| gain_error_mismatch | tt sample 16 | 0.993678 | dB |
| gain_error_mismatch | tt sample 17 | 1.26971 | dB |
| gain_error_mismatch | tt sample 18 | 1.07651 | dB |
| gain_error_mismatch | tt sample 19 | 0.999832 | dB |
| gain_error_mismatch | tt sample 20 | 1.07676 | dB |
| gain_error_mismatch | tt sample 21 | 1.26426 | dB |
| gain_error_mismatch | tt sample 22 | 1.22303 | dB |
| gain_error_mismatch | tt sample 23 | 1.34729 | dB |
| gain_error_mismatch | tt sample 24 | 1.13373 | dB |
| gain_error_mismatch | tt sample 25 | 1.12369 | dB |
| gain_error_mismatch | tt sample 26 | 1.1216 | dB |
| gain_error_mismatch | tt sample 27 | 1.1064 | dB |
| gain_error_mismatch | tt sample 28 | 1.15982 | dB |
| gain_error_mismatch | tt sample 29 | 1.17713 | dB |
| gain_error_mismatch | tt sample 30 | 1.01422 | dB |
| gain_error_mismatch | tt sample 31 | 1.39798 | dB |
| gain_error_mismatch | tt sample 32 | 1.0216 | dB |
| gain_error_mismatch | tt sample 33 | 1.31929 | dB |
| gain_error_mismatch | tt sample 34 | 1.01322 | dB |
| gain_error_mismatch | tt sample 35 | 1.39809 | dB |
| gain_error_mismatch | tt sample 36 | 1.05392 | dB |
| gain_error_mismatch | tt sample 37 | 1.03252 | dB |
| gain_error_mismatch | tt sample 38 | 1.13292 | dB |
| gain_error_mismatch | tt sample 39 | 1.00767 | dB |
| gain_error_mismatch | tt sample 40 | 1.11368 | dB |
| gain_error_mismatch | tt sample 41 | 1.0928 | dB |
| gain_error_mismatch | tt sample 42 | 1.23406 | dB |
| gain_error_mismatch | tt sample 43 | 1.12409 | dB |
| gain_error_mismatch | tt sample 44 | 1.17027 | dB |
| gain_error_mismatch | tt sample 45 | 1.39638 | dB |
| gain_error_mismatch | tt sample 46 | 1.12396 | dB |
| gain_error_mismatch | tt sample 47 | 1.51917 | dB |
| gain_error_mismatch | tt sample 48 | 1.11248 | dB |
| gain_error_mismatch | tt sample 49 | 0.958214 | dB |
| gain_error_mismatch | tt sample 50 | 1.1294 | dB |
| gain_error_mismatch | tt sample 51 | 1.26437 | dB |
| gain_error_mismatch | tt sample 52 | 1.42682 | dB |
| gain_error_mismatch | tt sample 53 | 1.19995 | dB |
| gain_error_mismatch | tt sample 54 | 1.0311 | dB |
| gain_error_mismatch | tt sample 55 | 1.08405 | dB |
| gain_error_mismatch | tt sample 56 | 1.25743 | dB |
| gain_error_mismatch | tt sample 57 | 1.12741 | dB |
| gain_error_mismatch | tt sample 58 | 0.890278 | dB |
| gain_error_mismatch | tt sample 59 | 1.04196 | dB |
| gain_error_mismatch | tt sample 60 | 0.960236 | dB |
| gain_error_mismatch | tt sample 61 | 1.01687 | dB |
| gain_error_mismatch | tt sample 62 | 1.10784 | dB |
| gain_error_mismatch | tt sample 63 | 1.15346 | dB |
| gain_error_mismatch | tt sample 64 | 1.22868 | dB |
| gain_error_mismatch | tt sample 65 | 1.0463 | dB |
| gain_error_mismatch | tt sample 66 | 0.950606 | dB |
| gain_error_mismatch | tt sample 67 | 1.02555 | dB |
| gain_error_mismatch | tt sample 68 | 1.17617 | dB |
| gain_error_mismatch | tt sample 69 | 1.02296 | dB |
| gain_error_mismatch | tt sample 70 | 1.15941 | dB |
| gain_error_mismatch | tt sample 71 | 1.00244 | dB |
| gain_error_mismatch | tt sample 72 | 1.27773 | dB |
| gain_error_mismatch | tt sample 73 | 1.20088 | dB |
| gain_error_mismatch | tt sample 74 | 1.02523 | dB |
| gain_error_mismatch | tt sample 75 | 1.09826 | dB |
| gain_error_mismatch | tt sample 76 | 1.19424 | dB |
| gain_error_mismatch | tt sample 77 | 1.18208 | dB |
| gain_error_mismatch | tt sample 78 | 1.01381 | dB |
| gain_error_mismatch | tt sample 79 | 1.16223 | dB |
| gain_error_mismatch | tt sample 80 | 1.00007 | dB |
| gain_error_mismatch | tt sample 81 | 1.0225 | dB |
| gain_error_mismatch | tt sample 82 | 1.12078 | dB |
| gain_error_mismatch | tt sample 83 | 1.00164 | dB |
| gain_error_mismatch | tt sample 84 | 1.10844 | dB |
| gain_error_mismatch | tt sample 85 | 1.21492 | dB |
| gain_error_mismatch | tt sample 86 | 1.20561 | dB |
| gain_error_mismatch | tt sample 87 | 1.12498 | dB |
| gain_error_mismatch | tt sample 88 | 1.17163 | dB |
| gain_error_mismatch | tt sample 89 | 1.16171 | dB |
| gain_error_mismatch | tt sample 90 | 1.08225 | dB |
| gain_error_mismatch | tt sample 91 | 1.09847 | dB |
| gain_error_mismatch | tt sample 92 | 1.11086 | dB |
| gain_error_mismatch | tt sample 93 | 1.01818 | dB |
| gain_error_mismatch | tt sample 94 | 1.15653 | dB |
| gain_error_mismatch | tt sample 95 | 1.38744 | dB |
| gain_error_mismatch | tt sample 96 | 1.02695 | dB |
| gain_error_mismatch | tt sample 97 | 1.12469 | dB |
| gain_error_mismatch | tt sample 98 | 1.16585 | dB |
| gain_error_mismatch | tt sample 99 | 1.16091 | dB |
| gain_error_mismatch | tt sample 100 | 1.14247 | dB |
| noise_trimmed | tt | 3.18593 | pA/rtHz |
| trim_benefit | tt | -0.14147 | dB |

Gain-error yield: 7 of 100 samples within 1.0 dB (0 without a figure count as failed); least 0.890 dB, greatest 1.519 dB.

The full output of the run is in sim.log.
