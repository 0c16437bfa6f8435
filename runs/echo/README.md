# echo

a 40 us receive ramp (VC 0.3 to 1.5 V) with a three-tone echo train (7, 10 and 13 MHz) that decays as the model's gain rises, through the Verilog-A model fitted at each corner; the envelope deviation of the echo peaks from their mean.

Made by `make records-echo` (bench/records.py) on commit 02bdeb2, recorded 2026-12-22 00:11 UTC, 3.8 min wall. Netlist: Verilog-A model, fitted from transistor runs (Schematic of bias, ladder, csbn_pair, csbn_tia, dynbias and 4 more). Exit status 0 (signoff sim exits 1 when a row is missed).

```
$ signoff sim bench/records.toml echo --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/echo
```

| run | rise_db | echo_count | echo_level_dbv | envelope_dev_db |
|---|---|---|---|---|
| tt | 39.731 | 20 | -31.828 | 2.7525 |
| ss_cold | 38.872 | 20 | -33.142 | 2.0896 |
| ff_hot | 39.343 | 20 | -30.04 | 3.7363 |

Curves: ff_hot_echo.csv, ss_cold_echo.csv, tt_echo.csv.

The full output of the run is in sim.log.
