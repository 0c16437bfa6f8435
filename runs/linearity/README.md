# linearity

10 MHz gain error over 121 VC points from 0.3 to 1.5 V, codes trimmed at 27 C and 3.3 V and held at each corner.

Made by `make records-linearity` (bench/records.py) on commit ff39807, recorded 2026-12-21 07:48 UTC from the kept sim.log. Netlist: transistors (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 1 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml linearity --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/linearity
```

| run | code_low | code_high | span_db | error_db | error_5m_db | error_15m_db | error_untrimmed_db | bw_least_mhz | noise_most_pa |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 8 | 30.707 | 1.1576 | 1.2412 | 1.1056 | 1.0485 | 32.412 | 20.155 |
| ff_hot | 3 | 13 | 30.704 | 1.2168 | 1.3072 | 1.1668 | 2.0325 | 34.081 | 21.961 |

Runs that gave no figures:

- ss_cold: the command of bench linearity exited with -15: no output; see build/records/linearity/spec/linearity/ss_cold/command.log

Curves: ff_hot_linearity.csv, tt_linearity.csv, ff_hot_untrimmed.csv, tt_untrimmed.csv, ff_hot_band.csv, tt_band.csv.

The full output of the run is in sim.log.
