# Sign-off run

`.ci/run` on a clean clone of commit 0d6d2f4, empty HOME, 8 cores, 27m1.447s wall time

Verdicts, one a configuration (signoff/tgc.toml, then signoff/tia.toml):

- SIGNOFF OPEN tgc (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
- SIGNOFF PASS tia: 6 passed; not applicable: lef, rebuilt, goals

values.csv and table.md are signoff's own outputs for signoff/tgc.toml, tia_values.csv and tia_table.md for signoff/tia.toml, copied by bench/keep_signoff.py. partial.csv holds, from each run's own log, the figures of rows that signoff left out of values.csv because one corner gave no value, and figures.csv the design figures that no row gates (bandwidth against the passband peak, output DC level).
