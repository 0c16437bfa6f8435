# linearity

10 MHz gain error over 121 VC points from 0.3 to 1.5 V, codes trimmed at 27 C and 3.3 V and held at each corner.

Made by `make records-linearity` (bench/records.py) on commit ad6332f, recorded 2026-12-21 13:24 UTC, 37.5 min wall. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml linearity --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/linearity
```

| run | code_low | code_high | span_db | error_db | error_5m_db | error_15m_db | error_untrimmed_db | bw_least_mhz | noise_most_pa |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 8 | 30.746 | 1.1583 | 1.2499 | 1.1058 | 1.0485 | 33.816 | 20.115 |
| ss_cold | 2 | 1 | 31.317 | 1.6204 | 1.7359 | 1.5546 | 1.1286 | 30.418 | 18.106 |
| ff_hot | 3 | 13 | 30.792 | 1.2156 | 1.3207 | 1.1662 | 2.0303 | 38.029 | 21.884 |

Curves: ff_hot_linearity.csv, ss_cold_linearity.csv, tt_linearity.csv, ff_hot_untrimmed.csv, ss_cold_untrimmed.csv, tt_untrimmed.csv, ff_hot_band.csv, ss_cold_band.csv, tt_band.csv.

The full output of the run is in sim.log.
