# sg13_hv device characterisation

We size every block of the channel from the gm/Id and Vgs of the two high-voltage devices, so we measured both once at the three sign-off corners before sizing anything. The figures below are from the schematic (device level), with no layout parasitics.

run: bench/devices.sp at tt, ss_cold, ff_hot (plain ngspice with the kit's corner libraries)

## Set-up

Each device is W = 10 um, L = 0.5 um, one finger, with its body tied to its source and |Vds| held at 1 V. The gate is swept in 1 mV steps and gm/Id is taken as the derivative of ln(Id). All PMOS terminals are referenced to vdd, so the supply value does not change its figures.

The threshold is a constant-current threshold: the |Vgs| at which the drain current is 0.1 uA times W/L, which is 2 uA for this device. The deck prints every figure as a `name = number` line and contains no models, temperature or supply value. For the runs below the corner lines were put in front of a copy of the deck:

| corner | MOS library | resistor library | capacitor library | temperature | vdd |
|---|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | 27 C | 3.3 V |
| ss_cold | mos_ss | res_wcs | cap_wcs | -10 C | 3.0 V |
| ff_hot | mos_ff | res_bcs | cap_bcs | 85 C | 3.6 V |

## Results

With W/L = 20, the three currents are 0.05, 0.5 and 5 uA per square, which puts the device in weak, moderate and strong inversion.

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vth_n | V | 0.610 | 0.700 | 0.498 |
| vgs_n_1u | V | 0.582 | 0.675 | 0.465 |
| vgs_n_10u | V | 0.692 | 0.776 | 0.591 |
| vgs_n_100u | V | 0.914 | 0.986 | 0.836 |
| gmid_n_1u | 1/V | 25.8 | 28.8 | 21.7 |
| gmid_n_10u | 1/V | 16.1 | 17.1 | 14.3 |
| gmid_n_100u | 1/V | 6.8 | 7.1 | 6.2 |
| vth_p | V | 0.644 | 0.744 | 0.515 |
| vgs_p_1u | V | 0.605 | 0.708 | 0.471 |
| vgs_p_10u | V | 0.771 | 0.865 | 0.655 |
| vgs_p_100u | V | 1.177 | 1.258 | 1.088 |
| gmid_p_1u | 1/V | 19.4 | 21.0 | 17.0 |
| gmid_p_10u | 1/V | 9.7 | 10.1 | 8.9 |
| gmid_p_100u | 1/V | 3.5 | 3.6 | 3.3 |

PMOS values are magnitudes.

## What this means for the design

Moderate inversion is where we want the signal devices, and the two types reach it at very different densities.

- An NMOS gives gm/Id near 16 at 0.5 uA per square. Ten times less current per square gives 26 at tt, which is close to the weak-inversion limit, so going wider than that only adds capacitance.
- A PMOS gives only 10 at the same 0.5 uA per square. It reaches a given gm/Id at about a fifth of the NMOS current per square, so for the same gm it is about five times wider. PMOS devices in fast paths are kept at moderate gm/Id, and their gate capacitance is counted in every pole estimate.
- gm/Id at a fixed current falls by 8 to 16% at ff_hot and rises by 4 to 12% at ss_cold. A gm set by a current is therefore lowest at ff_hot, and bandwidth estimates must be checked there as well as at ss_cold.
- Strong inversion (5 uA per square) costs more than half the gm, so it is used only where a device should have a large Vgs or a low gm, such as cascode bias diodes and current sources.

Headroom is set by ss_cold, where the supply is lowest and both thresholds are highest.

- Vth moves by about 0.2 V between ff_hot and ss_cold for both types. No gate bias can be a fixed voltage; every bias level is taken from a diode carrying a scaled current so that it follows the device.
- At 10 uA the NMOS Vgs spans 0.59 to 0.78 V and the PMOS |Vgs| 0.66 to 0.87 V. An NMOS diode and a PMOS diode in series between the rails leave about 1.35 V at ss_cold.
- In moderate inversion Vdsat is close to 2/(gm/Id), about 0.12 V for an NMOS at 0.5 uA per square. The 0.25 V per device of the TIA stack leaves about 0.1 V of margin at that density.
- Body effect is not included here (body at source). A device whose source sits well above vss, such as the output follower, needs its own check.

One effect outside this deck showed up while the current mirrors were sized. At L = 1 um, tt and Vgs from 0.55 to 0.75 V, a 1 um wide NMOS carries 1.5 to 1.6 times the current per um of width of a 12 um wide one. Mirror ratios are therefore built from fingers of equal width, not from single devices of unequal width.
