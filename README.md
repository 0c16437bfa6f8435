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
 BVD -> in --> tia (inverter, CCSN x5, Cin/Cout dividers, cm loop) --> ca_in --> ca (class AB, 4 steered units) --> ca_out --> outbuf (RL, follower) --> out (2 pF)
```

## Results

Figures from the schematic (transistor level with estimated wire loads), run `signoff run signoff/tgc.toml` on this commit's netlists. No layout is drawn yet, and no row is judged on an extracted netlist. "n/v" means that the testbench gave no value at that corner (see `signoff/pending`).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain_span (trim) | at least 30 dB | 32.3 | n/v | 32.3 | pending (ss_cold) |
| gain_error (trim) | at most 1.0 dB | 1.64 | n/v | 1.72 | pending |
| gain_error_mismatch (trim, 20 samples) | at most 1.0 dB | 1.28 to 1.90 (18 samples) | | | pending |
| bandwidth_low_gain (ac) | at least 15 MHz | 114 | n/v | 102 | pending (ss_cold) |
| bandwidth_high_gain (ac) | at least 15 MHz | 29.1 | n/v | 32.6 | pending (ss_cold) |
| noise (noise) | at most 3.0 pA/rtHz | 1.89 | | | met |
| phase_margin_low_gain (loop) | at least 50 deg | 60.3 | n/v | 60.5 | pending (ss_cold) |
| phase_margin_mid_gain (loop) | at least 50 deg | 81.0 | n/v | 83.1 | pending (ss_cold) |
| phase_margin_high_gain (loop) | at least 50 deg | 82.3 | n/v | 83.8 | pending (ss_cold) |
| ca_phase_margin (loop) | at least 45 deg | 75.9 | n/v | 77.3 | pending (ss_cold) |
| cm_phase_margin (loop) | at least 45 deg | 59.9 | n/v | 59.8 | pending (ss_cold) |
| power (power) | at most 2.4 mW | 2.37 | | | met |
| startup_settle (startup) | at most 50 us | 28.9 | 46.9 | 13.5 | met |
| startup_state (startup) | at most 20 mV | 0.002 | 0.002 | 0.038 | pending (unit check) |
| function_typical (ramp) | at least 30 dB | 32.2 | | | met |
| function (sweep) | at least 30 dB | 32.1 | n/v | 32.2 | pending (ss_cold) |
| envelope (ramp, stretch) | at most 1.0 dB | 1.62 | n/v | 0.96 | stretch, printed only |
| model_gain (model) | at most 0.5 dB | | | | pending (no model yet) |
| buffer_phase_margin (loop, own) | at least 45 deg | 57.1 | n/v | 60.4 | pending (ss_cold) |
| ladder_end_flat_low (ac, own) | at most 0.1 dB | 0.003 | n/v | 0.28 | pending |
| ladder_end_flat_high (ac, own) | at most 0.1 dB | 0.001 | n/v | 0.002 | pending (ss_cold) |
| csbn_fraction_match (csbn, own) | at most 0.03 | 0.049 | n/v | 0.056 | pending |
| startup_branch_state (startup, own) | at most 20 mV | 0.009 | 5.4 | 1.0 | met |
| noise_trimmed (trim, own) | at most 3.0 pA/rtHz | 3.12 | | | pending |

The trimmed codes at tt are triml = 6 and trimh = 7, which put the 10 MHz transimpedance at 70.0 dBohm at VC = 0.3 V and 102.2 dBohm at 1.5 V.

![Trimmed gain and its deviation from the end-point line](doc/gain_tt.png)

![Output envelope under the receive ramp](doc/ramp_tt.png)

### Run times

Measured on this machine (8 cores, shared with other runs, so these are upper figures), CPU time of one run of a testbench at tt:

| testbench | CPU time | note |
|---|---|---|
| trim | about 4 min alone, 13 min with eight runs in parallel | 2 trim points, 25 judged points, 13 untrimmed points, one noise point; each VC point is its own deck seeded from the point before |
| ramp | 10.5 min | trim, then two 43 us transients |
| startup | 1.9 min | operating point, then a 100 us power-up transient |
| loop | 7.5 min | 48 AC runs, each with its own operating point |
| whole `signoff run` | 56 min wall, 362 min CPU | all corners and 20 mismatch samples with `-j 8`; two ss_cold testbenches run into the 30 min limit (see `signoff/pending`) |
| `.ci/run` on a clean clone | 55.6 min wall, 357 min CPU | empty HOME, same run; the verdict was SIGNOFF OPEN |


## Commands

| command | what it does |
|---|---|
| `make demo` | runs the receive ramp at the typical corner (40 us, trimmed) and plots the output envelope into `build/demo/ramp_envelope.png` |
| `make check` | what CI runs: installs nothing by itself, validates every configuration, runs the tests of `tgc/`, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib) and calls `make check`.

## Tools

The project needs these tools on the PATH: ngspice (45), Python 3.11, make, and `signoff`, the sign-off command installed on this machine. `signoff` runs our testbenches at the corners and holds every figure to the limits in `signoff/tgc.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a file; `tgc_core.spice` joins the blocks with every loop wire as a port pair, `tgc_afe.spice` closes the wires |
| `bench/` | plain ngspice testbenches, their `post.py`, and the command testbenches `trim.py`, `sweep.py`, `ramp.py` (shared code in `channel.py`) |
| `tgc/` | measurement and production-trim code with its tests |
| `signoff/` | `tgc.toml` (includes the locked `tgc.limits.toml`) and `pending` |
| `doc/` | design review, design failures, device figures |
| `tests/cases/` | small decks that the tests of `tgc/` run |
