# tgc measurement and trim code

The benches run ngspice through `tgc.spice`, reduce the vectors with `tgc.measure` and trim the ladder with `tgc.trim`. Every function raises a `ValueError` subclass (see `tgc/errors.py`) on missing, empty, garbled, non-finite or mismatched input, and when the quantity is not in the data. None of them returns 0, NaN or None in place of a result.

## Running ngspice

`run_ngspice(deck_path, cwd)` runs `ngspice -b` in the run folder, with PDK set to ihp-sg13g2 whatever the shell exports. It raises `SimulationError` on a non-zero exit and on any log line that starts with the word "error" (a figure such as `error_db = 0.3` does not count), "Transient op", "simulation(s) aborted" or "Timestep too small". `timeout_count` is kept in the signature but raises if given, because a run is bounded inside its deck (`.options itl1`, `itl4`).

`parse_figures(text)` reads `name = number` lines from echo, print and meas output and drops meas suffixes such as `targ=`, `trig=` and `at=`. Missing names raise `MissingFigureError`, which is both a `ValueError` and a `KeyError`.

## wrdata columns

We checked the layout with ngspice 45 after `set wr_singlescale` and `set wr_vecnames`. The file has one header line and one row a point. The first column is the scale (frequency, time, or the first node of an op plot). A real vector takes one column. A complex vector takes two adjacent columns under the same name, real part first, and the scale is written as its real part only. An AC run that writes `v(b) gain i(v1)`, with `gain` real, gives:

| column | 1 | 2 | 3 | 4 | 5 | 6 |
| --- | --- | --- | --- | --- | --- | --- |
| header | frequency | v(b) | v(b) | gain | i(v1) | i(v1) |
| content | scale | Re v(b) | Im v(b) | gain | Re i(v1) | Im i(v1) |

Without `wr_singlescale` the scale is repeated before every vector, and `read_wrdata` rejects the file as a duplicate name. A real vector written twice in one command looks like a complex one, so a pair of equal non-zero columns is rejected too.

## Loop gain

The loop wire is cut between node x, where the feedback returns, and node y, the amplifier input. The probe is

```
vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0
```

and a second AC run swaps the two AC values (`alter vprobe acmag = 0`, `alter iprobe acmag = 1`). Both runs save `v(x)` and `i(vprobe)`. With A and B the current and voltage of the voltage run, and C and D those of the current run, Tian's result is

T = D_T / (1 - D_T), with D_T = 2 (A D - B C) + B + C.

T is positive real at low frequency for a negative-feedback loop with DC gain, and the closed loop is 1 / (1 + T). `tian_loop_gain` takes the two `read_wrdata` dicts (node and probe names can be passed) or two `(v_x, i_probe)` pairs. `phase_margins` lists every unity crossing in frequency order, upward ones included, and the margin is 180 - |arg T|. `tests/cases/tian_loop.sp` is a two-pole loop of ideal elements that the tests compare with its analytic T.

## Other measures

| function | definition |
| --- | --- |
| `bandwidth_3db(freq, h, ref_freq=1e6)` | first frequency above ref_freq where \|h\| is 3.0 dB below \|h(ref_freq)\|, interpolated in log f and dB |
| `bandwidth_peak(freq, h)` | first frequency above the largest sampled \|h\| where \|h\| is 3.0 dB below it, interpolated in log f and dB |
| `envelope(t, v, f0, periods=1)` | I/Q demodulation on a cubic-spline resample of 64 points a period, averaged over whole periods; each point is placed at its window centre |
| `baseline_step(t, v, f0, cycles=20)` | mean of v over each whole period (integral of a cubic spline) less the median of the `cycles` periods before it; the largest difference with its sign, and the middle of the first period that reads at least half of it |
| `line_error_db(x, g_db)` | deviation from the line through the first and last points (at least 3 points) |
| `settle_time(t, x, tol, t_start, final=None)` | time after t_start at which x last enters the band; raises if x ends outside the band or never leaves it (unless `allow_zero=True`) |

The median in `baseline_step` looks back, because a median centred on the period follows a lasting step and reads it as zero. A steady drift of rate r reads as r (cycles + 1) / (2 f0), 0.26 mV for 0.25 mV/us over 20 periods of 10 MHz.

The envelope reacts to a change half a window after it happens. On a decay of rate a it reads high by sinh(x)/x with x = a periods / (2 f0), which is far below 0.01 dB for a 30 dB decay over 40 us.

## Trim

The model follows the gain law. Each stage has Cout/Cin = ((m + n) + (m - n) y) / ((m + n) - (m - n) y), with m = 11 and n = 3 in the TIA and m = 6 and n = 2 in the CA, and each stage has its own interpolation variable y = -1 + 0.5 (s1 + s2 + s3 + s4). The ladder runs from `scale * (0.02 + code_low * 0.3/15)` to `scale * (1.40 + code_high * 0.7/15)` V. Both stages have four intervals graded 1.06 : 1 : 1 : 1.06. The TIA's start at the low end, and the CA's start half an outer interval higher and end at the high end, so the ladder spans 4.65 inner-interval units (`stage_intervals`, `tap_fractions`).

Pair k of a stage switches across interval k along a shape of three numbers: `softness` rounds the corners with x / (1 + |x|^p)^(1/p), p = 1/softness, `stretch` widens the transition about its centre, and `offset` moves its centre, both in interval widths. A shape is one triple for both stages or a (TIA, CA) pair of triples. `SHAPE` holds the shapes fitted to the channel's 10 MHz gain at tt by `fit_channel_shape`, which the trim testbench runs on its judged sweep. `fit_shape` fits softness and stretch to a share measured against its own interval, as the split testbench does. `tail` gives how far a transition reaches past its interval before it is within 5% of its plateau.

`solve` takes the gains at VC = 0.3 and 1.5 V on the widest ladder (codes 0 and 15). Their difference depends on the scale alone, and the root is searched from 0.7 to 1.4; more than one root raises as ambiguous, as does none. `code_table` gives every code pair's model span, model gain error over 25 points and whether its ladder ends lie at least one tail beyond both judged ends. `choose_codes` takes, of the pairs that reach and whose span is at least 30.5 dB (the 30 dB limit plus the 0.5 dB lost from 27 to 85 C) plus one code step (`code_steps`), the one with the least model error, and `trim` returns the codes with the predicted end gains, span and line error.

| scale | code_low | code_high | predicted span | predicted line error |
| --- | --- | --- | --- | --- |
| 0.9 | 5 | 11 | 32.15 dB | 0.55 dB |
| 1.0 | 4 | 7 | 31.97 dB | 0.56 dB |
| 1.1 | 4 | 3 | 32.75 dB | 0.56 dB |

The table comes from `trim` on gains that the model itself gives at z0 = 87 dB with `SHAPE`.

## Model fit

`tgc.model` fits the parameters of model/tgc.va. The gain law is Z0 ((1 + a y_tia)/(1 - a y_tia)) ((1 + b y_ca)/(1 - b y_ca)) with a = 4/7 and b = 1/2, and each stage has its own interpolation y = -1 + 0.5 (F1 + F2 + F3 + F4). Transition j is

F_j = base + (1 - base) (1 + tanh(u + cubic u^3)) / 2, with u = (VC - vref_j - offset) / width,

where vref_j is the ladder level read in the same run. `fit_transition` returns offset, width, cubic and base, and raises unless the fraction rises through 0.5 inside the sweep.

`read_block_run` reads the wrdata file of the model testbench's block sweep, with the columns below. The TIA fraction F_j is the small-signal share carried above branch j, so it stays a single rising step where three branches conduct. A CA fraction is the output side's share of one unit.

| column | content |
| --- | --- |
| control | VC at the pair inputs |
| ref1 .. ref4 | ladder references |
| tia1 .. tia5 | small-signal current of each TIA branch |
| caK_in, caK_out | small-signal current of CA unit K to its input and output side |

`fit_model` adds what the blocks cannot give from the channel at its two flat ends (`EndRun`: gain at the fit frequency, -3 dB bandwidth, input noise). The pole and the noise are log-linear in (y_tia + 1)/2 through both ends, and Z0 is the mean of the two ends' offsets from the law at the fit frequency. It returns the `Model`, whose `parameters()` are the module parameters by name, and the worst transition residual of each stage with the spread of the two ends around Z0.

## Tests

`python3 -m pytest tgc/tests` runs in a few seconds. The ngspice cases fail when ngspice is not on PATH, because a check that cannot run is not a pass.
