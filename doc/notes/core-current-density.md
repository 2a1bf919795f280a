# Core current density

Every DC path of the drawn core is sized for the DC current limits of the SG13G2 Process Specification, section 2.15 (11 years at 105 C). The sign-off does not check current density, so `layout/current_density.py` does, and `make layout` fails when it finds a shortfall.

## The check

The check reads `build/layout/core.gds` with klayout.db, flattens it, and joins every metal through its cuts into nets. A net with a port label is found by its label. TAP2 and EREP have no port, so each is named by one point on its Metal4 strap, and the check fails if that point holds no metal or lies on a port net.

Its table (`PLACES` in the file) holds one row a place, with the net, the place, the current at target and either a line or a box in core coordinates:

- A line crosses a wire. The length of the line that lies on the net's metal, summed over the listed layers, is the width, and the width times the layer's limit per um is the capacity.
- A box holds cuts of one via layer. The cuts of the net whose centres lie in the box are counted, and the count times the limit a cut is the capacity.

The highest current of a place is its target current plus 5 %, because the trim holds every stage within 5 % of target and ff_cold runs highest. The capacity must exceed that by at least 20 %. A line or box that finds no metal of its net fails, so a moved drawing cannot pass. The check prints every place with its highest current, capacity and margin, and exits non-zero on any shortfall or error.

| Limit (section 2.15) | Value |
|---|---|
| Metal1 | 1 mA/um |
| Metal2 to Metal5 | 2 mA/um, and 0.6 mA/um for a wire narrower than 0.3 um |
| TopMetal1, TopMetal2 | 15 and 16 mA/um |
| Via1 to Via4 | 0.4 mA a cut |
| TopVia1, TopVia2 | 1.4 and 10 mA a cut |

The section gives 0.6 mA for Metal2 to Metal5 below 0.3 um of width. The check reads it as 0.6 mA per um, which gives the lower capacity. No place in the table is that narrow.

The table covers every path of 1 mA or more at target: C2P and C2N from the collector tracks through the straps and port stacks, TAP2 from the emitter planes through the strap, the drop and the resistor array's bus, riser and joined heads, the replica's SREP and EREP with the SREP bridge and the EREP crossings in the resistor array, ET1's tap stack, and the VSS return from the resistor array's rail to the port. Stage 1's stacks, Qm's landings and one collector stub of each kind carry a single unit's 0.5 mA and are listed as well, because a single Via1 or Via2 cut fails them.

The Contact and rppd limits are not in the table. They apply only inside the kit's cells (npn13G2 and rppd), where each unit carries 0.5 mA, and each rppd body is 5 um wide (6 mA at 1.2 mA/um). The npn13G2 cell's 0.24 um collector strip is the kit's own and was not checked.

## Cause

The first drawing was sized for RF capacitance alone. Design review R24 found the C2 port stacks (one TopVia1 cut and four Via4 cuts for 5 mA), the C2 tracks (0.7 um of Metal3 and three Via3 cuts for 2.5 mA), the 4 um TAP2 strap (8 mA for 10 mA) and its drop (27 Via3 cuts). The check found more:

- Every collector stub of stage 2, the replica, Qm and stage 1 landed on one Via2 cut for 0.5 mA.
- The VSS port sat on the DAC's 1.5 um Metal3 bus, which carried the whole 15.75 mA return (3 mA of capacity).
- The resistor array's VSS rail (2.2 um of Metal1) took 5 mA from each half toward the dummy columns and the centre column.
- The EREP straps (1 um for 2 mA), the SREP strap that carries all 4 mA to the port (1 um), the SREP bridge (1 um of Metal5 and four Via4 cuts for 2 mA) and the SREP track of channel 2 (0.45 um for 1 mA) were short.
- In the resistor array, the EREP crossings under the TAP2 bus (1 um of Metal1 and two Via1 cuts for 1 mA), stage 2's joined heads of row 1 (1.5 mA of capacity for 1.5 mA) and the single Via1 or Via2 cuts of the ET1 and VQM strips were short.

## Fix

| Path | Before | After |
|---|---|---|
| C2 tracks | 0.7 um | widen toward the strap by 0.32 um a unit carried (1.6 um for five units), away from the channel's middle track |
| Collector stubs | one Via2 cut | landing reaches 0.2 um outward, two Via2 cuts |
| C2 straps | 1.5 um | 1.6 um |
| C2 port stacks | 2 x 2 via stack | 18 Via4 and 6 TopVia1 cuts on a Metal5 pad |
| TAP2 strap and drop | 4 um | 6.4 um below row -1, 45 Via3 cuts on the bus |
| EREP straps | 1 um | 1.3 um |
| SREP straps | 1 um | 2.6 um west (to the port), 1.3 um east, 1.3 um bridge with 3 x 3 Via4 |
| SREP, VDD tracks | 0.45 um | 0.32 um a unit, 0.8 um under the strap |
| Replica and Qm emitter runs | 1.2 um at the row centre | 0.6 um on the half of the row away from the collector channel |
| Stage 2 joined heads | widened 0.4 um | widened 0.6 um |
| EREP crossings | 1 um, two Via1 cuts | 1.75 um, four Via1 cuts |
| ET1 and VQM landings | one cut | 0.8 um, two cuts |
| VSS rail | Metal1, exits at the dummy and centre columns | Metal1 and Metal3 joined between the strips, each half leaves by its 4 um dummy strap only, cut at the centre column |
| VSS port | DAC bus, Metal3 | the 12 um Metal4 drop, at the south edge |

The C2 tracks widen only where they carry current, toward the strap, and each grows away from the bias track between the phases, except beside the stage 1 collector runs (see below). The replica and Qm emitter runs moved to the far half of their row, because the widened C2P track of channel -2 had come within 0.26 um of the replica's EREP run and raised C2P by 2.6 fF. The VSS rail is cut at the centre column so that the current in each segment follows from the units beyond it and no split between exits has to be assumed. Doubling the TAP2 strap with 4 um of Metal5 instead of widening it was tried before the resistor array was changed (`signoff sim signoff/core.toml core --corner tt`, scratch run folders `build/runs/core_tt_step2` and `core_tt_step3`): it gave 70.64 fF at B2 and 59.67 fF at C2 against 70.80 and 59.91 fF, but ET1 carried 33.2 fF against 31.5 fF, because the Metal5 lies under ET1's TopMetal1 route, and it couples the two stages' common-mode nodes. The wider Metal4 strap was kept. The Metal2 joins of the VSS rail keep 0.8 um from the ET1 strips, which took ET1's added capacitance to VSS from 1.9 to 0.6 fF.

The core is now 104.0 x 199.6 um (101.9 before), because the west straps are wider.

## Results

The `core` bench on the extraction (`signoff sim signoff/core.toml core --corner tt,ss_hot,ss_cold,ff_cold`, run folders `build/runs/core_before` with the drawing of commit 9b1ed50 and `build/runs/core_after` with this one):

| Corner | b2_cap_ff before | after | c2_cap_ff before | after | q2_isolation_db before | after | q2_gain_db before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 70.64 | 70.80 | 57.97 | 59.81 | -40.10 | -40.28 | 3.18 | 2.95 |
| ss_hot | 74.11 | 74.27 | 61.36 | 63.20 | -38.89 | -39.08 | 0.51 | 0.28 |
| ss_cold | 72.95 | 73.11 | 60.80 | 62.63 | -39.25 | -39.43 | 2.10 | 1.88 |
| ff_cold | 67.30 | 67.46 | 54.87 | 56.71 | -41.40 | -41.58 | 5.43 | 5.19 |

C2 gains 1.8 fF of differential capacitance and B2 0.16 fF, and the Q2 pair's gain on the core bench falls by 0.23 dB. Summed from the extracted netlists at tt (the `netlists` folders of the same runs), C2P rises from 48.8 to 52.1 fF and C2N from 50.6 to 53.4 fF: 1.2 and 1.4 fF to VSS, 0.9 fF between the phases, 1.0 and 0.9 fF to TAP2 and 0.5 fF to SREP. ET1 rises from 30.8 to 32.4 fF, 1.0 fF of it to TAP2, which is wider under its route.

The whole amplifier with the extracted core and the lumped blocks as they are (`signoff sim signoff/ditvlna.toml sparam --corner tt,ss_hot,ss_cold,ff_cold`, run folders `build/runs/sparam_before` and `build/runs/sparam_after`, the other blocks from their schematics):

| Corner | s21_db before | after | s21_min_db before | after | ripple_db before | after | k_min before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 18.18 | 18.18 | 18.16 | 18.13 | 0.36 | 0.44 | 21.4 | 21.5 |
| ss_hot | 14.36 | 14.35 | 14.36 | 14.32 | 0.11 | 0.21 | 46.2 | 44.5 |
| ss_cold | 16.82 | 16.81 | 16.82 | 16.80 | 0.15 | 0.22 | 33.6 | 34.7 |
| ff_cold | 21.15 | 21.16 | 21.01 | 20.97 | 0.92 | 1.00 | 5.16 | 5.03 |

The added capacitance at C2 tilts the band down by about 0.1 dB at 64 GHz, which shows as ripple. Every row of these benches still passes at the four corners.

A first repair let the channel 0 C2P track grow up to 0.3 um from C1P's Metal3 run to its riser. That added only 0.36 fF between C1P and C2P, but it halved the differential stability factor at ff_cold (k_min 2.49 at 76.75 GHz against 5.16), C1P is T2's primary, so this is a path from stage 2's output back to the interstage. Beside the C1 runs the track now grows down, toward the VDD track's position, which is empty there, and C1P to C2P is 0.95 fF against 0.91 fF before. The lumped blocks were tuned on the old extraction and were not retuned here. The `sparam` and `noise` benches of `signoff/ditvlna.toml` were not run on this drawing.

The check on the final drawing (`python3 layout/current_density.py build/layout/core.gds`, also run by `make layout`), highest current and capacity in mA:

| Net | Place | Highest | Capacity | Margin |
|---|---|---|---|---|
| C2P, C2N | track, channel -2, 5 units | 2.62 | 3.20 | 22 % |
| C2P, C2N | track, channel 0, 4 units | 2.10 | 2.56 | 22 % |
| C2P, C2N | channel -2 onto strap (9 Via3) | 2.62 | 3.60 | 37 % |
| C2P, C2N | collector stub (2 Via2) | 0.53 | 0.80 | 52 % |
| C2P, C2N | strap below port | 2.62 | 3.20 | 22 % |
| C2P, C2N | port Via4 (18) | 5.25 | 7.20 | 37 % |
| C2P, C2N | port TopVia1 (6) | 5.25 | 8.40 | 60 % |
| TAP2 | row -1 and row 1 patches (24 Via2, 24 Via3) | 4.20 | 9.60 | 129 % |
| TAP2 | strap between rows -1 and -2 | 9.45 | 12.80 | 35 % |
| TAP2 | strap below row -2, drop | 10.50 | 12.80 | 22 % |
| TAP2 | drop onto bus (45 Via3) | 10.50 | 18.00 | 71 % |
| TAP2 | bus and patch, one half | 5.25 | 7.10 | 35 % |
| TAP2 | riser, one half | 3.68 | 7.00 | 90 % |
| TAP2 | row 1 heads into riser (7 Via2) | 2.10 | 2.80 | 33 % |
| TAP2 | row 1 heads, columns 4 to 5 | 1.58 | 2.10 | 33 % |
| SREP | west strap below bridge, route to port | 4.20 | 5.20 | 24 % |
| SREP | bridge | 2.10 | 2.60 | 24 % |
| SREP | track, channel 2, 2 units | 1.05 | 1.28 | 22 % |
| EREP | straps | 2.10 | 2.60 | 24 % |
| EREP | bus ends | 2.10 | 3.00 | 43 % |
| EREP | crossing Via1 (4) | 1.05 | 1.60 | 52 % |
| ET1, VQM | 0.34 um runs and Qm's strap | 0.53 | 0.68 | 30 % |
| C1, E1, ET1, VQM | single-unit landings (2 cuts) | 0.53 | 0.80 | 52 % |
| VSS | rail, each half by its dummy column | 5.25 | 6.60 | 26 % |
| VSS | dummy strap | 5.25 | 8.00 | 52 % |
| VSS | resistor bus, drop, port | 16.54 | 24.00 | 45 % |

All 110 places hold the margin on the drawing of the emitter wiring repair (design note "Emitter wiring resistance"), which added the narrow ET1 and Qm runs. The full list, with the places of more margin left out above, is printed by the check.
