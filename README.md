# siaramp

siaramp is the receive channel for one element of a wearable 3-D ultrasound probe. It is a continuous time-gain-compensation (TGC) amplifier whose gain in dB follows the control voltage VC in a straight line, with no gain steps, built at transistor level on IHP SG13G2 with sg13_hv MOS only. It runs from 3.0 to 3.6 V over -10 to 85 C and drives a 2 pF ADC input.

The technique is the complementary current-steering network (CCSN) of Guo et al., "A Pitch-Matched Low-Noise Analog Front-End With Accurate Continuous Time-Gain Compensation for High-Density Ultrasound Transducer Arrays" (IEEE JSSC, 2023), Sections III and IV. Both stages interpolate between exponentially spaced current gains, so the channel gain follows ((1+x)/(1-x))^2.

```
 VC ----+-------------------+----------------+
        |                   |                |
 IREF -> bias -> ladder -> csbn_tia        dynbias        csbn_ca
          |     vref1..4    |  vcn1..5       | I0/10        |  16 gate lines
          |     ispan       |  vcp1..5       |              |
          |  vfoot_n/p, vcm, vrl             v              v
 BVD -> in --> tia_core (inverter, CCSN x5, Cin/Cout dividers) + tia_bias (replicas, cm loop) --> ca_in --> ca (class AB, 4 steered units) --> ca_out --> outbuf (RL, follower) --> out (2 pF)
```

## Results

Figures from the schematic (transistor level with estimated wire loads), from the `.ci/run` on a clean clone named below, which runs `signoff run signoff/tgc.toml`. No layout is drawn yet, and no row is judged on an extracted netlist. Every row not met stands in `signoff/pending` with its reason.

Run: `.ci/run` on a clean clone of commit 7e2dd6c with an empty HOME, 25 min 31 s wall time on 8 cores. The same run on commit c16bd9b gave every figure of the table unchanged.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain_span (trim) | at least 30 dB | 30.6 | 31.5 | 31.1 | met |
| gain_error (trim) | at most 1 dB | 0.937 | 1.59 | 1.14 | pending |
| gain_error_mismatch (trim) | at most 1 dB | 0.866 to 1.24 (20 samples) |  |  | pending |
| bandwidth_low_gain (ac) | at least 15 MHz | 113 | 117 | 99.6 | met |
| bandwidth_high_gain (ac) | at least 15 MHz | 30.0 | 28.5 | 33.3 | met |
| noise (noise) | at most 3 pA/rtHz | 1.90 |  |  | met |
| phase_margin_low_gain (loop) | at least 50 deg | 54.0 | 48.3 | 58.6 | pending |
| phase_margin_mid_gain (loop) | at least 50 deg | 79.1 | 73.1 | 80.0 | met |
| phase_margin_high_gain (loop) | at least 50 deg | 83.0 | 78.2 | 83.5 | met |
| ca_phase_margin (loop) | at least 45 deg | 76.2 | 74.4 | 77.5 | met |
| cm_phase_margin (loop) | at least 45 deg | 54.2 | 49.0 | 58.2 | met |
| power (power) | at most 2.4 mW | 2.36 |  |  | met |
| startup_settle (startup) | at most 50 us | 28.8 | 54.9 | 13.6 | pending |
| startup_state (startup) | at most 20 mV | 0.00126 | 0.0148 | 0.011 | met |
| function_typical (ramp) | at least 30 dB | 30.4 |  |  | met |
| function (sweep) | at least 30 dB | 30.2 | 30.9 | 30.7 | met |
| envelope (ramp) | at most 1 dB | 2.09 | 3.02 | 0.877 | stretch, printed only |
| model_gain (model) | at most 0.5 dB |  |  |  | pending |
| buffer_phase_margin (loop, own) | at least 45 deg | 55.5 | 53.8 | 59.0 | met |
| ladder_end_flat_low (ac, own) | at most 0.1 dB | 0.2 | 0.0418 | 0.684 | pending |
| ladder_end_flat_high (ac, own) | at most 0.1 dB | 0.379 | 2.76 | 0.121 | pending |
| csbn_fraction_match (split, own) | at most 0.03 | 0.0714 | 0.0703 | 0.0757 | pending |
| startup_branch_state (startup, own) | at most 20 mV | 1.48 | 5.26 | 3.44 | met |
| noise_trimmed (trim, own) | at most 3 pA/rtHz | 3.11 |  |  | pending |
| op_converges_widest (op_widest, own) | at most 0 | 0 | 0 | 0 | met |
| op_converges_mid (op_mid, own) | at most 0 | 0 | 0 | 0 | met |
| op_converges_narrowest (op_narrowest, own) | at most 0 | 0 | 0 | 0 | met |
| trim_benefit (trim, own) | at least 0 dB | 0.0647 | -0.443 | 0.743 | pending |
| split_linearity (split, own) | at most 0.03 | 0.244 | 0.242 | 0.269 | pending |
| span_window (ac, own) | at least -2.3 and at most 0 dB | -0.829 | -1.51 | -0.864 | met |
| mid_window (ac, own) | at least -4 and at most 4.5 dB | 0.505 | -2.74 | 3.13 | met |

The trimmed codes at tt are triml = 3 and trimh = 9, which put the 10 MHz transimpedance at 70.9 dBohm at VC = 0.3 V and 101.5 dBohm at 1.5 V. The trim aims at a 32 dB span (2 dB above the limit) so that both trimmed ends stay inside the outer intervals.

![Trimmed gain and its deviation from the end-point line](doc/gain_tt.png)

![Output envelope under the receive ramp](doc/ramp_tt.png)

Both plots come from the trim and ramp testbenches at tt of the same run, drawn by doc/plot_gain.py and doc/plot_ramp.py.

### Operating point

Every operating point of the channel is found by ngspice without its transient fallback, at every corner, for VC = 0, 0.1, 0.3, 0.9, 1.5, 1.7 and 2.0 V and the codes (0, 15), (8, 8) and (15, 0) (testbenches op_widest, op_mid, op_narrowest, own rows op_converges_*). Each point starts from a fresh circuit, and each still needs dynamic gmin stepping (1,600 to 3,500 Newton iterations). The kit's MOS model is compiled Verilog-A with no Newton voltage limiting, so even a single current source into one MOS diode needs more than ngspice's default 100 direct iterations. doc/failures.md records the bisection that found the circuit causes (a self-biased cascode bias in bias, starved pairs in the csbn_tia cascade, outputs at the edge of clipping in the steering pairs) and their fixes.

### Run times

`.ci/run` on a clean clone of commit 7e2dd6c, empty HOME, 8 cores: 25 min 31 s wall time, 167 min of CPU time in all (27 min 8 s and 184 min on c16bd9b, 28 min 28 s and 198 min on a698041, whose only changes after 7e2dd6c are docs and blank lines). Its last line was SIGNOFF OPEN: every row not met stands in `signoff/pending`, and the planted fault was caught.

The command testbenches (trim, ac, loop, split, sweep, ramp) seed every operating point but the first of a run from a nearby one, because a seeded point converges in about 15 iterations against about 2,000 unseeded.

## Commands

| command | what it does |
|---|---|
| `make demo` | runs the receive ramp at the typical corner (40 us, trimmed) and plots the output envelope into `build/demo/ramp_envelope.png` |
| `make check` | what CI runs: installs nothing by itself, validates every configuration, runs the tests of `tgc/`, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | outside CI: each block's shortest testbenches at the crossings of the specification's ranges (ff at 3.0 V and 85 C, ss at 3.6 V and -10 C, mos ss with res and cap bcs, mos ff with res and cap wcs), every result recorded under `runs/crossings/` |

`.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib) and calls `make check`.

## Tools

The project needs these tools on the PATH: ngspice (45), Python 3.11, make, and `signoff`, the sign-off command installed on this machine. `signoff` runs our testbenches at the corners and holds every figure to the limits in `signoff/tgc.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a file; `tgc_core.spice` joins the blocks with every loop wire as a port pair, `tgc_afe.spice` closes the wires |
| `bench/` | plain ngspice testbenches (op_*, csbn, noise, power, startup, devices) with their `post.py`, the command testbenches `trim.py`, `ac.py`, `loop.py`, `split.py`, `sweep.py`, `ramp.py` (shared code in `channel.py`), and `crossings.py` with its configuration |
| `tgc/` | measurement and production-trim code with its tests |
| `signoff/` | `tgc.toml` (includes the locked `tgc.limits.toml`), the locked `tia.limits.toml` for the drawn core, and `pending` |
| `doc/` | design review, design failures, steering law, device figures |
| `runs/` | results of the runs outside CI, failures too |
| `tests/cases/` | small decks that the tests of `tgc/` run |
| `tests/faults/` | planted bugs, each a patch whose first lines say so, applied by `signoff` to a copy |
