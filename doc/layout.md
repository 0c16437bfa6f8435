# Drawn TIA core

The TIA core (tia_core: M1, M2, the ten steering devices, the five Cin/Cout dividers, C1 and C2) is drawn by layout/tia_core.py with klayout.db and the kit's PCells, placed and wired by explicit coordinates. `make gds` writes build/gds/tia_core.gds, and `make build` does so before it validates the configurations. signoff/tia.toml judges DRC, LVS and the row bandwidth_extracted on it, and every channel row of signoff/tgc.toml simulates its extraction (capacitance only).

![Layout of tia_core](tia_core_layout.png)

The picture is made by `$PYTHON_EXE layout/plot.py` from the built GDS.

## Floorplan

The cell is 445.4 um by 133.5 um.

- The five divider arrays stand in one row along the top, divider 1 (low gain) on the left.
- Below them run three Metal3 collectors (in, vss, ca_in) the full width of the row. vss lies between the other two so that it shields in from ca_in.
- Five Metal3 jogs below the collectors take b1 to b5 from the dividers to the steering rows.
- At the bottom, C1 and C2 sit on the left and the inverter and steering rows on the right, with the rows centred under the dividers' branch lines to keep the jogs short.

## Divider arrays

Each divider is a 7 by 5 array of its own unit (8.16, 7.3, 6.53, 5.83 and 5.23 um squares). The inner 5 by 3 block holds the 14 active units and a dummy at its centre, and the outer ring holds 20 more dummies, so every active unit sees a unit on each side.

Both counts of each divider are odd (11 : 3 down to 3 : 11), so no point-symmetric pattern exists in a block with a centre cell. We leave the centre to a dummy and take the pattern of the smaller group whose centroid falls exactly on the centre and whose spread in x and y is closest to the larger group's, with the fewest neighbours of the same kind as the tie-break. The script searches every such pattern, which gives (I for Cin, O for Cout, d for the dummy, top row first):

| divider | Cin : Cout | top row | middle row | bottom row |
|---|---|---|---|---|
| 1 | 11 : 3 | I O I I I | I I d I O | I O I I I |
| 2 | 9 : 5 | I O I O I | I I d I O | O I O I I |
| 3 | 7 : 7 | I O I I O | O O d O I | I O I I O |
| 4 | 5 : 9 | O I O I O | O O d O I | I O I O O |
| 5 | 3 : 11 | O I O O O | O O d O I | O I O O O |

The wiring follows the plates:

- The top plates (TopMetal1) all belong to the branch net b_k, as in the schematic, which leaves the bottom-plate capacitance on in and ca_in, the nodes that the amplifiers hold. Two TopMetal1 straps in the inner row gaps join them, and a TopVia1 and Via4 take the branch down to a Metal4 line in the column gap between the last two core columns.
- Each bottom plate (Metal5) reaches into the column gap on its left with a tab and drops through Via4 onto a vertical Metal4 track of its net (in or ca_in), which runs down under the ring to its collector.
- The ring dummies are joined by Metal5 and TopMetal1 bridges with a TopVia1 on each bridge, so both plates of every ring unit are on one net, tied to vss through a Metal4 track in the column gap left of the centre. The centre dummy is shorted by its own tab and TopVia1 and goes to the same track.

netgen drops a capacitor whose plates are shorted, so the schematic holds no dummy.

## Steering rows and inverter

The NMOS and PMOS steering devices are drawn as single 10 um fingers (l = 1 um) on a 2 um pitch. Fingers run 1 to 5, then 5 to 1, and so on (four sweeps for the NMOS devices, eight for the PMOS), so every device has its centroid at the middle of its row. One dummy finger at each end has gate, source and drain on the rail (vss for the NMOS row, vdd for the PMOS row).

M1 (12 fingers of 8 um, l = 0.5 um) sits beside the NMOS row and M2 (24 fingers of 10 um) beside the PMOS row, each a single multi-finger PCell with its gates joined by a poly strap.

The two rows face each other across the five b tracks (Metal2, 1.6 um pitch), and each drain rises or falls to its own track. Sources and gates go the other way to the dn and vcn1 to vcn5 tracks under the NMOS row and to the dp and vcp1 to vcp5 tracks over the PMOS row. A ptap strip under the vss track and an ntap strip under the vdd track (inside the NWell that covers M2 and the PMOS row) tie the substrate and the well along the whole length of the rows.

C1 and C2 are each four 18.25 um units (the area of the single 36.5 um square of the schematic, 2 pF), with C1 in the lower row of the block and C2 in the upper one. Their top plates (in_amp) are joined on TopMetal1, and their bottom plates reach g1 and g2 through Metal3.

Every device lies within the PCell limits of 10 um a finger and 10 um of length.

## Ports

| port | layer | place |
|---|---|---|
| vdd, vss | Metal2 | rail tracks over the ntap and ptap strips |
| in, ca_in | Metal3 | left end of their collectors |
| in_amp | TopMetal1 | top plates of C1 and C2 |
| g1, g2 | Metal2 | gate lines of M1 and M2 |
| b1 to b5 | Metal2 | branch tracks between the rows |
| vcn1 to vcn5, vcp1 to vcp5 | Metal2 | gate tracks under and over the rows |

## Results

Run: `signoff run signoff/tia.toml -j 1` on commit 329c178 (SIGNOFF PASS). The runs on commits 414b5fb and a85fc7c, which draw the same GDS, gave the same figures.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck on one thread (density and antenna rules not run) |
| lvs | 90 devices and 22 ports match |
| pex | 958.7 fF of wiring capacitance (tia_core.wiring_fF), no resistance extracted |
| area | 59,468 um2 (tia_core.area_um2) |
| faults | cin_to_neighbour caught by LVS |

The wiring capacitance of each branch net is 69 to 82 fF in all, of which 22 to 33 fF is to vss, against the 15 fF estimate the schematic carried. in and ca_in carry 196 and 209 fF, mostly the bottom plates and collectors to the substrate, and 26 fF between them.

bandwidth_extracted and the other ac figures, with the core extracted (same run), against the schematic with its estimated wire loads (the clean-clone CI run on commit 7e2dd6c, siaramp README, Results):

| figure | tt | ss_cold | ff_hot | schematic tt / ss_cold / ff_hot |
|---|---|---|---|---|
| bw_low_mhz (VC = 0.1 V) | 107.6 | 111.6 | 95.5 | 113 / 117 / 99.6 |
| bw_high_mhz (VC = 1.7 V) | 29.3 | 28.1 | 32.4 | 30.0 / 28.5 / 33.3 |
| bw_min_mhz (bandwidth_extracted, at least 15 MHz) | 29.3 | 28.1 | 32.4 | |
| span_10m_error_db | -1.19 | -1.81 | -1.24 | -0.83 / -1.51 / -0.86 |
| mid_10m_error_db | 0.34 | -2.89 | 2.97 | 0.505 / -2.74 / 3.13 |

`signoff sim signoff/tgc.toml ac --corner tt --samples 0` on commit 329c178 gives the same tt figures, and its deck includes a cell netlist that opens with `tia_core, extracted by Magic` (build/signoff/tgc.sim.ac/spec/ac/tt/cells.spice).

The extracted core loses 4 to 5% of the low-gain bandwidth and about 0.3 dB of the 10 MHz span. We traced this to the branch nets. On the layout of commit daa8a19, whose extraction gave 108.3 MHz, 29.2 MHz and -1.18 dB at tt, the ac testbench gave 112.6 MHz, 30.8 MHz and -0.74 dB with the capacitance of b1 to b5 taken out of the extracted netlist (`signoff sim ... ac --corner tt` on an edited copy of the extraction, not kept). Narrowing the branch jogs and Metal4 lines from 0.5 to 0.4 um moved their capacitance to vss by under 1 fF (`signoff extract`), so it is spread over the drain stubs, tracks and straps rather than held in the long jogs, and we left the routing as it is. span_window at ss_cold keeps 0.5 dB to its -2.3 dB limit.

## Planted fault

tests/faults/cin_to_neighbour.patch takes the top plate of one Cin unit of divider 1 (column 5, row 1) off the b1 strap and wires it through the free column gap beside it to the b2 line. LVS fails on it because b1 then holds ten Cin units of divider 1 and b2 one unit of the wrong size. It is the [[fault]] of signoff/tia.toml, rebuilt with `make gds` in the copy.

The circuit fault of signoff/tgc.toml (divider1_cout_short) now also turns the dropped Cout unit of the drawn core into a dummy, because tgc.toml simulates the extraction and a schematic-only change would no longer reach the ac testbench. On the extracted core it moves span_10m_error_db past the 0 dB limit of span_window at every corner:

| corner | without the fault | with the fault | run of the faulted copy |
|---|---|---|---|
| tt | -1.19 | +1.94 | `signoff run signoff/tgc.toml --only faults -j 1` on commit 8992233 |
| ss_cold | -1.81 | +1.33 | `signoff sim signoff/tia.toml ac --corner ss_cold` on a patched copy of the tree that became commit 329c178 |
| ff_hot | -1.24 | +1.84 | `signoff run signoff/tgc.toml --only faults -j 1` on commit 8992233 |

We stopped the faults run by hand after the fault's own runs, because it went on to run the clean rows of every testbench.

In that run the fault copy lost its operating point at ss_cold, VC = 1.6 V. Seeded with the operating point of the 1.5 V point, it failed gmin stepping, source stepping and the transient operating point. The same deck without the seed converges through dynamic gmin stepping, so the point has an operating point and the seed led the solver astray. The clean extracted core converges there with the seed. bench/ac.py therefore solves a point again without the seed when the seeded run fails, which leaves every point that converged unchanged. The failed seeded attempt costs about 8 min at ss_cold, and the whole ss_cold run of the faulted copy took 11 min, within the 20 min of the ac testbench.

## Not covered

- Density and antenna rules are not run, and no LEF is written.
- Only capacitance is extracted. The wire resistance of the long Metal3 collectors and jogs is not simulated.
- bandwidth_extracted is judged at the three corners without mismatch.
- The other rows of signoff/tgc.toml have not been run on the extracted core yet. Only its ac testbench at tt was run.
