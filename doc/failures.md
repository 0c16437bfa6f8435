# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the run that showed them.

## TIA second unity crossing at 70 to 90 kHz with 9 to 48 degrees of margin
- Seen: first-stage loop (Tian probe in the in to in_amp wire, csbn_tia, dynbias and tia with ideal references, tt) had its low-frequency crossing at 70 to 90 kHz with 9.4, 35.3 and 47.9 degrees at VC = 0.1, 0.9 and 1.7 V.
- Cause: with a 100 kohm input resistor the input node turns resistive below 400 kHz, so two high-pass corners (input node and gate bias at 145 kHz) act together with the common-mode loop near the crossing.
- Fix: the input resistor was raised to 1 Mohm (the electrode still returns to vss, now with a 4 us time constant). The margins became 59.8, 76.7 and 73.1 degrees, and the common-mode loop 59 to 77 degrees, in the same run.
