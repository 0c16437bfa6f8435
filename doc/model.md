# Verilog-A model of the channel

## Design

model/tgc.va models the whole channel as a transimpedance from the current into the input node to the output voltage. It follows the gain plan: each stage interpolates between its capacitor or mirror ratios, and the channel is the product of the two stages.

Z(VC) = Z0 ((1 + a y_tia) / (1 - a y_tia)) ((1 + b y_ca) / (1 - b y_ca))

with a = 4/7 for the TIA's Cout/Cin steps (3/11 to 11/3) and b = 1/2 for the CA's mirror ratios (2/6 to 6/2). Each stage has its own interpolation variable, made of four transitions on the ladder references:

y = -1 + 0.5 (F1 + F2 + F3 + F4)

F_j = base_j + (1 - base_j) (1 + tanh(u + cubic_j u^3)) / 2, with u = (VC - vref_j - offset_j) / width_j

The TIA and the CA are given separate shapes because their measured shares differ by up to 0.071 (stage_diff_max of the split testbench, tt, schematic), which is about 0.6 dB in the CA factor alone. The cubic term squares the transition off, and base carries the share that idle TIA branches take on the low plateau.

One real pole sets the bandwidth, and a white input noise current is added in parallel with the input. Both are log-linear in m = (y_tia + 1) / 2 between their values at y = -1 and y = +1:

f_p(VC) = bw_low (bw_high / bw_low)^m, i_n(VC) = noise_low (noise_high / noise_low)^m

The model uses only continuous-time constructs (tanh, pow, ddt, white_noise). `make build` compiles it with OpenVAF into build/model/tgc.osdi and stops if openvaf is not installed.

| port | direction | function |
|---|---|---|
| in | input | current input, held at vin through rin |
| out | output | voltage output, vout plus Z(VC) times the input current through the pole |
| vc | input | control voltage, no current |
| vss | reference | ground of all three |

## Parameters and where they come from

The model testbench (bench/model.py) fits every parameter at the corner it runs, from two kinds of run:

- **Block run.** The circuit of the split testbench, with CA units 2 and 3 added as copies of unit 1 on their own gate lines. It holds the real bias block, the ladder on the narrowest codes, csbn_tia, dynbias, the TIA's M1 and its five NMOS steering devices, and csbn_ca with NMOS units of the CA. Two DC sweeps of VC from 0.1 to 1.7 V in 20 mV steps, with the injected currents stepped by +0.5 uA and -0.5 uA (TIA) and +0.1 uA and -0.1 uA (CA), give the small-signal share of every branch at every point. Each sweep continues from point to point, so the whole block run takes 12 to 28 s.
- **Channel at its flat ends.** The whole channel on the narrowest ladder at VC = 0.1 and 1.7 V, with the BVD element attached as in the ac testbench. Only one branch of each stage conducts there, so these runs fix the absolute level, the bandwidth and the noise without touching the steering law. These two runs are the whole channel, not blocks, and we state this plainly. No parameter comes from the channel at 0.9 V, where the model is judged.

| parameter | meaning | source |
|---|---|---|
| vref1 .. vref4 | the TIA's ladder references | block run, v(vref1) to v(vref4) |
| tia_offset, tia_width, tia_cubic, tia_base (1 to 4) | TIA transitions | block run, shares of the five TIA branches; F_j is the share carried above branch j |
| ca_offset, ca_width, ca_cubic, ca_base (1 to 4) | CA transitions, offset against the TIA's references | block run, output-side share of each CA unit; the offset carries the stagger of the CA's own references, about half an outer interval |
| z0 | transimpedance at y = 0 | channel ends, 10 MHz gain less the law and the pole, mean of the two ends |
| bw_low, bw_high | pole at y = -1 and +1 | channel ends, -3 dB bandwidth against 1 MHz |
| noise_low, noise_high | input noise current at y = -1 and +1 | channel ends, .noise at 10 MHz |
| vin, vout | DC levels of in and out | channel ends, operating point, mean of the two |
| a, b | stage slopes | gain plan, 4/7 and 1/2 |
| rin | input resistance | fixed at 1 ohm |

CA units 1 and 4 run at both ends of their own unit current range, as in the split testbench, and their shares are averaged. Units 2 and 3 run at the current where unit 2 hands over to unit 3 (I_cg/4), the harmonic mean of the unit-1 high and unit-4 low currents of the split circuit. The testbench reads those currents from bench/split_circuit.spice, so it follows that circuit when it changes.

## Results

Every figure below comes from `signoff sim signoff/tgc.toml model --corner CORNER --samples 0` at commit 9fcad2c, one run at each corner. Gain errors are the model less the schematic at 10 MHz on the narrowest ladder. Model figures come from the compiled Verilog-A model in ngspice, and transistor figures from the schematic with estimated wire loads.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_mid_error_db, at VC = 0.9 V (row model_gain, at most 0.5 dB) | 0.087 | 0.134 | 0.291 |
| model less schematic at VC = 0.3 V | +0.030 dB | +0.089 dB | -0.063 dB |
| model less schematic at VC = 1.5 V | +0.037 dB | -0.299 dB | +0.418 dB |
| -3 dB bandwidth at 0.9 V, model / schematic | 56.5 / 45.1 MHz | 62.5 / 53.4 MHz | 51.7 / 40.7 MHz |
| -3 dB bandwidth at 0.3 V, model / schematic | 106.7 / 103.2 MHz | 113.2 / 113.2 MHz | 92.9 / 85.3 MHz |
| -3 dB bandwidth at 1.5 V, model / schematic | 32.1 / 34.3 MHz | 32.3 / 34.0 MHz | 33.7 / 33.5 MHz |
| input noise at 0.9 V, model / schematic | 6.66 / 5.56 pA/rtHz | 7.80 / 5.89 pA/rtHz | 6.09 / 5.61 pA/rtHz |
| input noise at 1.5 V, model / schematic | 2.18 / 2.44 pA/rtHz | 2.47 / 2.86 pA/rtHz | 2.14 / 2.24 pA/rtHz |
| z0 (fitted) | 86.81 dBohm | 87.52 dBohm | 85.98 dBohm |
| worst TIA / CA transition residual | 0.039 / 0.003 | 0.040 / 0.004 | 0.039 / 0.003 |
| spread of the two ends around z0 | 0.06 dB | 0.08 dB | 0.13 dB |
| wall time, one core | 1 min 7 s | 1 min 38 s | 59 s |

The row is met at all three corners. Mismatch samples and the crossings were not run with this testbench.

## Limits of the model

- The pole and the noise are interpolated between the two ends only. The schematic's bandwidth sags below that line at mid-range, so the model's bandwidth at 0.9 V reads 9 to 11 MHz high. Against a single pole at the schematic's bandwidth, this raises the model's 10 MHz gain there by 0.04 to 0.1 dB. Its mid-range noise reads 9% to 32% high for the same reason.
- The TIA transitions overlap, so up to three branches conduct at once. The tanh shape leaves residuals of up to 0.04 near the start of each transition, which is up to about 0.3 dB in the TIA factor. This shows mostly in the design figures at 0.3 and 1.5 V.
- At ff_hot, VC = 0.9 V sits at the centre of the third transition, so both residuals and the pole error add there. This is the corner with the least margin (0.29 dB).
- Only the NMOS half of each CA unit is in the block run. The PMOS half is assumed to steer with it.

## Planted fault

tests/faults/model_pole_radians.patch takes the pole in Hz as an angular frequency in the output filter, a slip that drops the 2 pi. It is a [[fault]] of signoff/tgc.toml that must fail spec:model_gain. On a patched copy, `signoff sim signoff/tgc.toml model --corner tt --samples 0` gave gain_mid_error_db = 3.27 dB, against the 0.5 dB limit. The fault was run at tt only. The compiled-model test in tgc/tests/test_model.py fails on the same patch.
