# siaramp: TGC receive channel, datasheet

siaramp is one receive channel for an element of a wearable 3-D ultrasound probe. A transducer element drives an inverter-based transimpedance amplifier whose NMOS and PMOS steering arrays move the signal current across five exponentially spaced cap_cmim dividers, followed by a class-AB current amplifier with four steered unit branches, an rppd load and a source follower into the 2 pF input of an ADC. Current-steering bias networks of degenerated differential pairs turn the control voltage VC into the steering gate voltages, so the gain in dB follows VC continuously, with no gain steps. It is built on IHP SG13G2 with sg13_hv MOS only. The technique is the complementary current-steering network of Guo et al., "A Pitch-Matched Low-Noise Analog Front-End With Accurate Continuous Time-Gain Compensation for High-Density Ultrasound Transducer Arrays" (IEEE JSSC, 2023), Sections III and IV.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| in | input | transducer electrode; DC return to vss through 500 kohm inside the channel |
| out | output | source-follower output into the ADC (2 pF). Its DC level is not fixed. It follows vdd, because the return of the load resistor is a tap of a string on vdd, and the corner: {OUT_LEVEL} |
| vc | input | gain control, 0.3 to 1.5 V, gain rises with VC |
| iref | input | 10 uA reference current into the chip |
| triml[3:0] | input | low-end ladder trim code, static CMOS levels |
| trimh[3:0] | input | high-end ladder trim code, static CMOS levels |

## Operating conditions

| quantity | value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -10 to 85 C |
| load | 2 pF |
| control range | VC = 0.3 to 1.5 V |
| corners signed off | tt (3.3 V, 27 C), ss_cold (mos ss, res and cap wcs, 3.0 V, -10 C), ff_hot (mos ff, res and cap bcs, 3.6 V, 85 C) |

## Trim

The ladder that sets the steering references has its own 4-bit code at each end. Trim is done once, at 27 C and 3.3 V:

1. Set the widest ladder (triml = 0, trimh = 15).
2. Measure the 10 MHz transimpedance at VC = 0.3 V and at VC = 1.5 V.
3. From the two gains, solve the ladder scale and the gain offset with the staggered gain law of tgc/trim.py and its fitted transition shapes (`solve`).
4. Of the code pairs whose ladder ends lie at least one transition tail outside both judged ends and whose modelled span is at least 30.5 dB plus one code step, pick the one with the least modelled gain error (`choose_codes`), and hold it over supply and temperature. The 0.5 dB above the 30 dB limit is what the span loses from 27 to 85 C.

| string | lowest code | step | highest code |
|---|---|---|---|
| low end (triml) | 0.02 V | 20 mV | 0.32 V |
| high end (trimh) | 1.40 V | 46.7 mV | 2.10 V |

The ends are the reference current times rppd, so every level moves with the resistor corner.

The codes and figures that this gives at each corner, over 121 VC points with the codes held (`make records-linearity` on {LINEARITY}, transistors with the TIA core extracted):

{LINEARITY_TABLE}

## Results

Figures of the sign-off run: {RUN}. Rows marked own are the project's design rows beside the specification's. A row that is not met keeps its best figure and stands in signoff/pending with its reason.

{RESULTS}

The envelope row is for a receive line that starts from the operating point. A line that starts 1 us after VC has returned from the top of its ramp to 0.3 V fails the ±1 dB envelope, because the gate lines that the return turns off are pulled back only by their own diodes' falling currents.

Drawn TIA core, signoff/tia.toml of the same run:

{EXTRACTED}

### Bandwidth

The bandwidth rows read the -3 dB frequency against the 1 MHz transimpedance, as the specification judges it. Where the 1 MHz gain sits below the top of the passband, that reading comes out high. The ac testbench therefore also prints the -3 dB frequency against the largest transimpedance of its sweep (100 kHz to 300 MHz) and the height of that peak above the 1 MHz gain, as design figures that no row gates. All of them come from the ac testbench of the same sign-off run (whole channel, narrowest ladder, transistors with the TIA core extracted). A figure that the kept run does not hold reads "not in this run".

{BANDWIDTH}

## Records

The linearity, supply and temperature, mismatch and echo records and the crossings were made again on the staggered network with the line resistors. The stability record was not: it comes from the aligned network (it names its commit), before the common-mode damping capacitor, and the loop testbench in CI covers every loop since. The echo record runs the model on the narrowest ladder (codes 15 and 0), not on trimmed codes, so its envelope deviation is that of an untrimmed ladder whose rise from 0.3 to 1.5 V is close to the whole law. Like the envelope row, it starts its line from the operating point.

| record | made by | netlist | result |
|---|---|---|---|
| runs/linearity | `make records-linearity` on {LINEARITY} | transistors, core extracted | table above |
| runs/supply_temperature | `make records-supply_temperature` on {SUPPLY_TEMPERATURE} | transistors, core extracted | codes trimmed at 27 C and 3.3 V, judged at -10, 27 and 85 C and 3.0, 3.3 and 3.6 V |
| runs/mismatch | `make records-mismatch` on {MISMATCH} | transistors, core extracted | {YIELD} |
| runs/echo | `make records-echo` on {ECHO} | Verilog-A model | echo train under the 40 us ramp |
| runs/stability | `make records-stability` on {STABILITY} | transistors, core extracted | the closed channel returns to its operating point after a 10 nA, 10 ns input pulse at VC = 0.1, 0.9 and 1.7 V and every corner, so no closed-loop pole lies in the right half-plane; with the TIA's common-mode loop damped (0.2 pF across Rg2 in tia_bias) the TIA return ratio has no right-half-plane pole and encircles -1 nowhere (rows tia_nyquist_*) |

Gain against supply and temperature, tt, codes held:

{SUPPLY_TEMPERATURE_TABLE}

Echo train through the model:

{ECHO_TABLE}

## Plots

![Gain against VC and its error after and before trim](datasheet_gain.png)

![Bandwidth and input noise against VC](datasheet_band.png)

![Output envelope under the receive ramp](datasheet_echo.png)

![Drawn TIA core](tia_core_layout.png)
