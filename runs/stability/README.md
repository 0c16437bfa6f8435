# stability

the closed channel at its operating point, narrowest ladder (codes 15 and 0), VC = 0.1, 0.9 and 1.7 V, answering a 10 nA input current pulse of 10 ns. Each run was seeded from an op run at its point. The table gives the largest deviation at the output and at the input node over the last 10 us of a 100 us window against its peak in the first 2 us, the time from the pulse until the input node stays within 60 dB of its peak, and how far the transient started from the op run and moved before the pulse.

Made by `make records-stability` (bench/records.py) on commit d12ac11, recorded 2026-12-21 18:02 UTC, 17.9 min wall. Netlist: transistors, tia_core from its extraction (each run's cells.spice opens with 'tia_core, extracted by Magic') (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/records/stability
```

| run | decay_out_db_0p1 | decay_in_db_0p1 | settle_in_us_0p1 | decay_out_db_0p9 | decay_in_db_0p9 | settle_in_us_0p9 | decay_out_db_1p7 | decay_in_db_1p7 | settle_in_us_1p7 | start_offset_uv | drift_uv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -79.665 | -90.257 | 32.229 | -99.286 | -94.526 | 44.776 | -99.813 | -90.056 | 49.794 | 0.0047694 | 0.042724 |
| ss_cold | -82.643 | -87.337 | 39.079 | -94.584 | -83.757 | 64.926 | -95.021 | -61.832 | 72.525 | 0.00054894 | 0.096514 |
| ff_hot | -84.763 | -90.719 | 22.829 | -100.45 | -91.543 | 26.468 | -95.371 | -90.09 | 28.334 | 0.0038402 | 0.1359 |

The full output of the run is in sim.log.
