# stability

the closed channel at its operating point, narrowest ladder (codes 15 and 0), VC = 0.1, 0.9 and 1.7 V, answering a 10 nA input current pulse of 10 ns. Each run was seeded from an op run at its point. The table gives the largest deviation at the output and at the input node over the last 10 us of a 100 us window against its peak in the first 2 us, the time from the pulse until the input node stays within 60 dB of its peak, and how far the transient started from the op run and moved before the pulse.

Made by `make records-stability` (bench/records.py) on commit 920e8e4, recorded 2026-12-21 12:18 UTC, 16.3 min wall. Netlist: transistors, tia_core from its extraction (each run's cells.spice opens with 'tia_core, extracted by Magic') (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/records/stability
```

| run | decay_out_db_0p1 | decay_in_db_0p1 | settle_in_us_0p1 | decay_out_db_0p9 | decay_in_db_0p9 | settle_in_us_0p9 | decay_out_db_1p7 | decay_in_db_1p7 | settle_in_us_1p7 | start_offset_uv | drift_uv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -84.635 | -99.5 | 40.548 | -93.976 | -95.024 | 43.659 | -100.22 | -94.966 | 51.202 | 0.0046904 | 0.034618 |
| ss_cold | -82.056 | -82.385 | 74.166 | -94.747 | -82.766 | 67.427 | -98.854 | -81.023 | 72.246 | 0.00070151 | 0.043774 |
| ff_hot | -85.649 | -92.084 | 26.968 | -101.33 | -92.124 | 26.789 | -96.067 | -89.647 | 27.83 | 0.0030238 | 0.047104 |

The full output of the run is in sim.log.
