# linearity

10 MHz gain error over 121 VC points from 0.3 to 1.5 V, codes trimmed at 27 C and 3.3 V and held at each corner.

Made by `make records-linearity` (bench/records.py) on commit 02bdeb2, recorded 2026-12-22 00:29 UTC, 21.1 min wall. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml linearity --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/linearity
```

| run | code_low | code_high | span_db | error_db | error_5m_db | error_15m_db | error_untrimmed_db | bw_least_mhz | noise_most_pa |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 8 | 31.372 | 0.46476 | 0.89255 | 0.47264 | 1.1114 | 36.737 | 18.177 |
| ss_cold | 4 | 4 | 32.387 | 0.4391 | 0.90781 | 0.44644 | 1.3461 | 33.513 | 16.203 |
| ff_hot | 5 | 12 | 30.966 | 0.60011 | 0.78813 | 0.60376 | 1.0256 | 39.858 | 21.176 |

Curves: ff_hot_linearity.csv, ss_cold_linearity.csv, tt_linearity.csv, ff_hot_untrimmed.csv, ss_cold_untrimmed.csv, tt_untrimmed.csv, ff_hot_band.csv, ss_cold_band.csv, tt_band.csv.

The full output of the run is in sim.log.
