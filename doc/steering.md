# Steering law of the current-steering bias networks

## Design as built

The signal current of an interval divides between its two conducting steering devices in the ratio of their gm. The gain law of tgc/trim.py assumes that this share follows a straight ramp across each interval, from 0 at its start to 1 at its end, with the intervals graded 11.3 : 9.5 : 9.5 : 11.3 between the ladder ends.

All three networks (csbn_tia, csbn_ca, dynbias) use the one csbn_pair cell:

- The pair is the degenerated weak-inversion pair of the first cut (80 um by 0.5 um, eight fingers, rppd of 77 um on the outer and 55 um on the inner intervals), so its DC fraction is close to linear in VC and its width follows IREF times rppd.
- The pair is no longer folded. Each pair device drains into its own NMOS diode (40 um by 8 um, four fingers), and matched mirrors with cascodes give up and dn. No output is the difference of two currents, so none can clip, and the 3% clip that csbn_tia had and csbn_ca did not is gone. The mirrors have 320 um2 each, about 0.5% current matching at 1 sigma.
- csbn_tia keeps its cascade (the up current of pair k is the tail of pair k+1). Each cascade tail diode carries a floor of about 0.5% of the span current, so no pair is ever left without a tail. This was the cause of the missing operating points at ss_cold (see doc/failures.md).

The pair drains carry no floor of their own. A floor there is copied into every idle gate line, and at 1% of I_t it made each idle TIA steering device carry about 5 uA at VC = 1.7 V, which cost 9 dB of raw span (`ac` testbench, tt).

## Split testbench

bench/split.py runs one operating point and one 10 MHz AC point for each VC from 0.2 to 1.6 V in 20 mV steps, each seeded from the point before. Its circuit (bench/split_circuit.spice) holds the real bias block and ladder on the narrowest codes, so every corner sees its own references, and:

- the real csbn_tia and dynbias, with I0 from dynbias through copies of the M1 replica and M1, and the five NMOS steering devices on M1's drain with their drains held at 1.6 V;
- the real csbn_ca with CA unit 1 at 3.0 and 3.6 uA and unit 4 at 6 and 9 uA (its own range in each case), both steering devices of each unit, the input side held at the mirror gate level.

A transition's figure is the largest distance of its 10 MHz share from the designed ramp of its own interval, taken over the interval and 40 mV on each side. split_dev_max is the largest over TIA intervals 1 and 4 and CA units 1 and 4, and stage_diff_max is the largest difference between the TIA and CA shares in the same windows.

## Results

Schematic, `signoff sim signoff/tgc.toml split --corner tt --samples 0` on this law.

| figure | tt |
|---|---|
| tia_split_dev_1 / 2 / 3 / 4 | 0.168 / 0.200 / 0.234 / 0.244 |
| tia_dc_dev_1 / 2 / 3 / 4 | 0.105 / 0.133 / 0.168 / 0.183 |
| ca_split_dev_lo / hi | 0.123 / 0.191 |
| split_dev_max | 0.244 |

The row split_linearity (0.03) is missed by eight times. The DC fraction itself is 0.10 to 0.18 from the ramp, so most of the distance is width and tail, and the share leads the DC fraction by up to a further 0.06.

## Laws tried and set aside

| law | split_dev_max (tt) | whole channel (trim testbench, tt) | why it was set aside |
|---|---|---|---|
| first cut: folded pair, fold sinks at 0.97 of the tail in csbn_tia | not measured on this testbench | 1.64 dB after trim | no operating point at ss_cold, clipped tails in one stage only |
| near square-law pair, 24 um by 4 um, 2 um of rppd | 0.307 | not run | transitions far wider than their intervals |
| weak-inversion pair, 100 um by 1 um, 2 to 32 um of rppd, line diodes sized per line | 0.097 (0.098 ss_cold, 0.131 ff_hot) | 1.11 dB after trim, 2.10 dB at 5 MHz, roll-off bow 3.9 dB | width set by 4 n UT, not by the ladder, so it moves 30% over the corners, and dynbias no longer holds the roll-off |
| degenerated pair, unfolded, cascade floors (as built) | 0.244 | 0.94 dB after trim, 1.03 dB before | kept: the best whole-channel figure, and the width follows the ladder |

The two middle rows were cut on branches of this work and are not in the netlists. Their split figures come from the same testbench with ideal references at the tt levels of the channel, which is not the testbench as it now stands.

## Open points

- A share that follows a ramp with sharp corners within 0.03 needs transitions whose tails end within about 20 mV of the interval ends. A degenerated pair has tails of about 3 n UT, and the first cut cut them with its clip.
- With line diodes at a fixed current while I0 moves 3.67 times, the TIA share changes with the I0 plateau by 0.10 to 0.15 at one diode split. A copy of I0 in the line diodes needs a port on csbn_tia that it does not have.
- In the cascade the tail of pair k+1 is the up current of pair k, which is only about 65% of its final value where interval k+1 starts, so each TIA transition is narrow while it turns on and wide while it finishes. The channel's 10 MHz gain follows a soft ramp (softness 0.13) with the share s^0.74 / (s^0.74 + (1 - s)^0.74) within 0.10 dB rms at tt. A trim law built on that fit did not lower the error (doc/failures.md, attempt 3), and a chain in which adjacent gate differences follow each pair's own current ratio is the next step.

