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

RESULTS_TABLE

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
