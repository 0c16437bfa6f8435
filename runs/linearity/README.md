# linearity

10 MHz gain error over 121 VC points from 0.3 to 1.5 V, codes trimmed at 27 C and 3.3 V and held at each corner.

Made by `make records-linearity` (bench/records.py) on commit e98c5cf, recorded 2026-12-21 23:35 UTC, 10.5 min wall. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml linearity --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/linearity
```

| run | code_low | code_high | span_db | error_db | error_5m_db | error_15m_db | error_untrimmed_db | bw_least_mhz | noise_most_pa |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 8 | 31.134 | 0.51724 | 0.95672 | 0.5217 | 1.2064 | 37.056 | 18.18 |
| ss_cold | 4 | 4 | 31.952 | 0.68276 | 1.212 | 0.54489 | 1.5769 | 34.564 | 16.199 |
| ff_hot | 4 | 12 | 30.61 | 0.50085 | 0.80796 | 0.50294 | 1.3429 | 40.162 | 20.852 |

Curves: ff_hot_linearity.csv, ss_cold_linearity.csv, tt_linearity.csv, ff_hot_untrimmed.csv, ss_cold_untrimmed.csv, tt_untrimmed.csv, ff_hot_band.csv, ss_cold_band.csv, tt_band.csv.

The full output of the run is in sim.log.
