# echo

a 40 us receive ramp (VC 0.3 to 1.5 V) with a three-tone echo train (7, 10 and 13 MHz) that decays as the model's gain rises, through the Verilog-A model fitted at each corner; the envelope deviation of the echo peaks from their mean.

Made by `make records-echo` (bench/records.py) on commit 8b8a0eb, recorded 2026-12-21 10:02 UTC, 1.7 min wall. Netlist: Verilog-A model, fitted from transistor runs (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml echo --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/echo
```

| run | rise_db | echo_count | echo_level_dbv | envelope_dev_db |
|---|---|---|---|---|
| tt | 37.143 | 20 | -31.194 | 2.0095 |
| ss_cold | 35.331 | 20 | -31.886 | 1.7039 |
| ff_hot | 37.82 | 20 | -29.93 | 2.4624 |

Curves: ff_hot_echo.csv, ss_cold_echo.csv, tt_echo.csv.

The full output of the run is in sim.log.
