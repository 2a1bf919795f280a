# Emitter wiring resistance

After the trim, each stage carries the replica's unit current scaled by the ratio of their emitter paths. The kit resistors of every group are matched, so the wiring between each unit's emitter and its resistors must match too. What has to be equal is each unit's wiring resistance times its current. A common path of resistance R that carries the current of n units counts as n R for each of them. At D = 170 mV and 0.5 mA a unit, 1 ohm of difference per unit moves a stage by about 0.24 % at a fixed VB (the sensitivity is 1/(340 + VT/J + re), about 1/420 per ohm).

The extraction that signs off the core holds capacitance only, so no row saw the wiring (design review R25).

## Extraction with resistance

A scratch configuration under `build/` with `parasitics = "rc"` on the core and `signoff extract CONFIG core` gave a netlist with 3702 wire resistors in about 7 s.

The SG13G2 Process Specification (Rev. 1.2, sections 2.13 and 2.14) gives the sheet and cut resistances below. Its PDF has no text layer that the tools here read, so a scratch script decoded the text from the PDF's font tables. Magic's extraction style and the kit's parasitic technology file (`libs.tech/parasitics/itf/sg13g2_typ.itf`) use the targets.

| Layer | Sheet, min / target / max (mohm/sq) | Cut | Per cut, min / target / max (ohm) |
|---|---|---|---|
| Metal1 | 85 / 110 / 135 | Via1 to Via4 | 5 / 9 / 20 |
| Metal2 to Metal5 | 73 / 88 / 103 | TopVia1 | 1 / 2.2 / 4 |
| TopMetal1 | 15 / 18 / 21 | TopVia2 | 0.5 / 1.1 / 2.2 |
| TopMetal2 | 7.5 / 11 / 14.5 | | |

The vias do carry their resistance in the extracted netlist. Before the change, the ET1 port reached the ET1 bus through 7.64 ohm. The kit's Metal3 to TopMetal1 stack there holds four Via3, four Via4 and one TopVia1 (6.75 ohm), and the TopMetal1 route adds about 0.96 ohm, 7.71 ohm in all. Without via resistance the path would be under 1 ohm.

The network is broken at every npn13G2, though. Magic's resistance extraction logs "Missing terminal connection of device" for each HBT terminal (176 in the core), and the netlist then places every HBT terminal of a net on that net's one root node, which Magic puts at a single unit's emitter. All eight replica units hang on the unit in row -3, column -4, so its own emitter stub carries 4 mA in place of 0.5 mA, and the 20 stage 2 units hang on one unit in row -2. Nets that join only HBT terminals and ports (E1P, E1N) get no resistor at all. On the `core` bench (`signoff sim CONFIG core --corner tt` with the scratch configuration, build/runs/core_rc_tt, drawing and resistors before the change) this gave stage 1 at +9.91 % and stage 2 at +7.12 % against the replica, with VB 75 mV higher than on the capacitance-only extraction. On the final drawing (build/runs/core_rc_final) it gives stage 1 at +17.3, +15.4, +16.0 and +19.3 % and stage 2 at +9.8, +8.8, +9.2 and +10.9 % at tt, ss_hot, ss_cold and ff_cold. There the replica's root resistor is 8.89 ohm, one unit's emitter run and strap carrying all 4 mA, about 28 mV more than the drawn replica drops, and E1P and E1N carry nothing. The `rc` reading is therefore dominated by the misplaced terminals and is not used for the row, and the core stays at `parasitics = "c"` in both configurations. This is listed in `signoff/pending` as `emitter_wiring_extraction`.

## Estimate

Each group's wiring drop was therefore estimated in two parts, with scratch scripts that are not kept:

- Outside the HBT array, the `rc` netlist of `signoff extract` is solved as a resistor network. Each group's current enters where it leaves the array (the TAP2 bus under the drop, the EREP pad at the foot of each strap, the ET1 port), and every resistor's far end goes to VSS, either ideal or through the extracted VSS network to the VSS port. Magic's reduced network has no node at the east EREP drop, so the east half takes the west half's drop from pad to bus by symmetry.
- Inside the HBT array and on the Q1 emitter ports, the drop is worked out by hand from the drawn geometry of `layout/hbts.py` and the sheet and cut values above. Stage 2 counts its emitter planes, row stacks (24 Via2 and 24 Via3 a row), the Metal4 strap and drop and the 45 Via3 onto the bus. The replica counts each unit's Via2, its Metal3 run to the edge strap, three Via3 and the strap. Stage 1 counts each Q1 unit's Metal2 to TopMetal1 stack, TopVia2 and TopMetal2 riser (10.3 ohm) and 0.3 ohm of T1 half-winding.

| Part inside the HBT array, by hand | Stage 1 | Stage 2 | Replica |
|---|---|---|---|
| Before the current density repair (mV) | 5.3 | 15.7 | 6.9 |
| After it (mV) | 5.3 | 11.4 | 7.56 |

The hand figures were checked against the one path per group that Magic's netlist does hold, from the unit that carries the root to where the group leaves the array. It gives 8.89 ohm from the replica unit in row -3, column -4 to the foot of its strap, against 7.8 ohm by hand, and 2.18 ohm from the stage 2 unit in row -2 to the TAP2 bus, against 1.5 ohm. The differences are about the eight Via1 cuts inside each npn13G2 cell (1.1 ohm), which every unit has alike.

The drop common to all groups through the VSS network cancels, so the tables give each group's wiring with ideal VSS and each stage's difference to the replica with the extracted VSS network. The hand part is good to perhaps 20 %, so the estimate cannot resolve the 2 ohm a unit that the 0.5 % row allows.

## Wiring per unit

Before the change, the ET1 strips reached their resistor heads through single Via1 cuts (about 39 ohm a strip), the ET1 stack held one TopVia1, and the replica's strips had one row of two cuts at each head and crossing. The drawing was then changed in two steps. The first lowered every path drawn in `layout/resistors.py` and `layout/core.py`: strips as wide as their columns with two rows of cuts at each head and crossing, one full stack (Via3, Via4 and a TopVia1 array) over each ET1 strip with a TopMetal1 bar between them and a 5 um TopMetal1 route on the centre line, wider EREP drops with a Metal4 bar over the bus, and stage 2's lower-gap heads filled into one plane. After main's current density repair (a 6.4 um TAP2 strap and drop, 1.3 um EREP straps and a half-height replica run), stage 2 still carried the strap, drop and row stacks that no other group has, about 8 ohm a unit more than the replica. So the second step gives it back to the others: the ET1 strips are 1 um wide with one row of cuts at the head and at each crossing, the replica's strips are 1.4 um wide (the current density check asks at least 1.26 um of Metal1 at the crossing), and the replica's drops are as wide as their straps with no Metal4 bar.

| Drawing | Stage 1 (ohm) | Stage 2 (ohm) | Replica (ohm) | Stage 1 against the replica | Stage 2 against the replica |
|---|---|---|---|---|---|
| Before (9b1ed50) | 65.2 | 41.8 | 53.9 | +13.9 ohm, about -3.3 % | -9.4 ohm, about +2.2 % |
| After (795b01a) | 32.6 | 31.3 | 33.9 | +0.6 ohm, about -0.14 % | -0.7 ohm, about +0.17 % |

The first three columns use ideal VSS, the last two the extracted VSS network, which adds about 2 ohm a unit to stage 2 against the replica. A positive difference means more wiring than the replica's, so the stage runs low at a fixed VB. Every figure is an estimate on the extracted layout as described above, not a simulation.

The balance holds at the specification's targets only. The groups reach their totals with different mixes: by hand, about 27 of stage 1's 33 ohm a unit are cuts (the Q1 stacks and the ET1 strip's single rows), against about 14 of stage 2's 31 and 20 of the replica's 34 (ideal VSS). Cuts spread from 5 to 20 ohm and metal by about 17 %, and no simulated corner moves either. With every cut at 20 ohm and the metal at target, stage 2 would carry about 10 ohm a unit less than the replica (about +2.5 %) and stage 1 about 8 ohm more (about -1.8 %). With every cut at 5 ohm, stage 1 would carry about 4 ohm less (about +1 %). Only lower totals everywhere make this small, and the largest remaining ones lie in `layout/hbts.py`: the Q1 emitter stacks (one TopVia1 and four cuts a layer, 10 ohm a unit), stage 2's row stacks and strap, and the replica's half-height runs with three Via3 cuts.

The current density check that `make layout` runs still holds its 20 % margin everywhere. On the new paths the least margin is 52 % at ET1's single-unit head and crossings (two Via1 cuts each for 0.53 mA), 71 % at each EREP drop (nine Via3 cuts for 2.1 mA) and 33 % in each EREP crossing's 1.4 um of Metal1. The ET1 tap itself holds 24 Via3, 24 Via4 and three TopVia1 a side, where the design note "Core current density" lists the kit stack's four Via3, four Via4 and one TopVia1.

Qm's route was left as drawn. Its wiring lies between the point that the regulator senses and Qm's resistor, so it only shifts the VSET that the regulator needs, and the trim takes that out with the code.

The changes cost capacitance on ET1, from 30.8 fF to 45.8 fF on the capacitance-only extraction (17.3 fF of it to VSS and 8.0 fF to TAP2, under the wider TopMetal1), and TAP2 rises from 93.1 to 102.6 fF, mostly with main's wider strap. `signoff sim signoff/ditvlna.toml sparam --corner tt,ss_hot,ss_cold,ff_cold` (build/runs/sparam_final) still meets every row, with common-mode mu at least 1.306 (ff_cold), S21 at least 14.34 dB across the band (ss_hot) and CMRR at least 43.6 dB, and `noise` gives 5.89 dB at ss_hot and 4.53 dB at tt (build/runs/noise_final).

## Trim range

The wiring also moves the code that the trim ends on, which no simulation here shows. The regulator holds Qm's VQM port at VSET, and the wiring between Qm's emitter and that port (its Metal3 run, Via3 and edge strap, about 15 ohm by hand) adds to VB as the replica's wiring does. At the trimmed point VSET must therefore rise by the unit current times the replica's wiring less Qm's, while the common VSS drop reaches VSET through Rset as well. With the replica's 33.9 ohm that is about 9.5 mV, or about 14 codes of 0.68 mV above the codes of the capacitance-only extraction (39 at tt, 46 at ff_cold), so ff_cold would end near code 60 of 63. Before the change (53.9 ohm against about 9 ohm for Qm) it was about 22 mV, or 33 codes, beyond the DAC's top at every corner. These are hand estimates, not simulations.

## The `core` bench row

The `core` bench gives the replica's collector (SREP) and Qm's collector (the core's VDD pin) their own sources, stands in for each T1 emitter half-winding with 0.3 ohm from E1P and E1N to ET1, and reads every group's collector current at the VB that gives stage 2 its 10 mA. Row `emitter_balance` asks each stage within 0.5 % of the replica's unit current times its units (stage 1 two, stage 2 twenty, replica eight). `signoff run signoff/core.toml` on the final drawing (capacitance-only extraction) gives:

| Corner | Stage 1 | Stage 2 | Row figure |
|---|---|---|---|
| tt | -0.071 % | 0.000 % | 0.071 % |
| ss_hot | -0.063 % | 0.000 % | 0.063 % |
| ss_cold | -0.066 % | 0.000 % | 0.066 % |
| ff_cold | -0.080 % | 0.000 % | 0.080 % |

On this extraction the row sees only the resistor ratios and the T1 stand-in, because no wire carries resistance. Before the resistor change (build/runs/core_c_tt, stage 1 at 6.19 um and the replica at 6.25 um) it read +0.68 % and -0.37 % at tt. The row guards the resistor match on every extraction, and will see the wiring once the extraction places the HBT terminals. A planted fault (`tests/faults/stage1_resistors_short.patch`) draws and netlists stage 1's resistors at 6.19 um again, and the row fails with 1.04 to 1.07 % over the four corners (`signoff run signoff/core.toml`).

## Whole circuit

`signoff sim signoff/ditvlna.toml top --corner tt` on the capacitance-only extraction, with the lumped T1 of this tree (5.17 ohm a half). The final run left the mismatch samples out (`--samples 0 -j 1`); the first one ran them too, and its nominal run is given.

| Run | Drawing and resistors | Code | Stage 1 | Stage 2 | Gain at 61 GHz |
|---|---|---|---|---|---|
| build/runs/top_c_before | before the change | 39 | +0.27 % | +0.05 % | 18.04 dB |
| build/runs/top_c_final | final (795b01a) | 39 | -0.83 % | +0.05 % | 18.03 dB |

The capacitance-only extraction sees none of the wiring, so these figures move only with the resistors. Stage 1 reads 1.1 % lower because its resistors no longer absorb the lumped winding's 5.17 ohm, which a drawn T1 (0.3 ohm a half) gives back (design note "Trim spread over mismatch"). With the wiring estimate above, the drawn core would add about -0.14 % to stage 1 and +0.17 % to stage 2 at a fixed VB.

A `top` run with the core extracted as `rc` (a scratch copy of `signoff/ditvlna.toml` under `build/`) did not finish within the bench's 10 minutes (build/runs/top_rc_after). With the bench's limit raised to 40 minutes in the scratch copy it took 19 min 29 s (build/runs/top_rc_long), against 5 min 13 s and 4 min 29 s for the same run on the capacitance-only extraction (build/runs/top_c_after, build/runs/top_c_final), each alone on one core while other work shared the machine. That is 3.7 times as long, so `signoff/ditvlna.toml` keeps the core at `c`. The `rc` run ended on code 63 (`trim_code_edge`), with stage 1 at +6.47 %, stage 2 at +0.53 % and 18.00 dB of gain. Its replica carries the misplaced 4 mA of the root unit, about 28 mV more than the drawn replica drops, which alone takes the needed VSET beyond the DAC's top, so the run does not tell the drawn core's code.

## Attempts that failed

- The first ET1 crossing started 0.18 um above the replica's head in column 1, which M1.e (0.22 um beside a wide line over more than 1 um) refused. It starts 0.23 um above it.
- The first EREP drops were 4 um wide and the Metal4 bar ran from each drop to the strips. On the east side both crossed the VSS strap that rises at x = 40 um, and LVS found EREP shorted to VSS. The bar then stopped 0.5 um short of it on both sides, and was dropped in the balancing step.
- Replica strips of 1.2 um failed the current density check at the Metal1 crossing (1.2 mA of capacity for 1.05 mA with its 20 % margin), so they are 1.4 um.
- An ET1 stack only as wide as the 1 um strip left no room for TopVia1's 0.42 um enclosure (TV1.d). The stack is 2 um wide and covers the strip.
