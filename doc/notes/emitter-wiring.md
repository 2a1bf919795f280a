# Emitter wiring resistance

After the trim, each stage carries the replica's unit current scaled by the ratio of their emitter paths. The kit resistors of every group are matched, so the wiring between each unit's emitter and its resistors must match too. What has to be equal is each unit's wiring resistance times its current. A common path of resistance R that carries the current of n units counts as n R for each of them. At D = 170 mV and 0.5 mA a unit, 1 ohm of difference per unit moves a stage by about 0.24 % at a fixed VB (the sensitivity is 1/(340 + VT/J + re), about 1/420 per ohm).

The extraction that signs off the core holds capacitance only, so no row sees the wiring (design review R25). An own check computes each group's wiring from the drawn geometry instead, and `make layout` fails when the groups drift apart.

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

## The check

`layout/emitter_paths.py` stands in for the extraction that cannot serve here, and `make layout` runs it after the current density check (design note "Core current density"), on the same flattened GDS and the same net tracing. You can run it alone with `python3 layout/emitter_paths.py build/layout/core.gds`. It reads nothing from signoff's extraction.

Each group's path, from the emitters to the resistor heads, is a list of pieces in core coordinates (`STAGE1`, `STAGE2`, `REPLICA` and `QM` in the file):

- A wire piece names its net, layer (or layers in parallel, such as a Metal1 and Metal2 plane), a line across it and two points. The width is the net's metal along the line, and the length is the distance between the points.
- A cut piece names its net, via layer and a box, and counts the net's cuts whose centres lie in the box.
- The T1 emitter half-winding outside the core is 0.3 ohm at target, scaled with the TopMetal2 sheet.

Each piece carries the current of n units and is drawn m times in a group of N units (by default m = N / n). It counts m n² R / N a unit, which is the group's wiring loss divided by N unit currents squared, so a common path of R for n units counts n R. Pieces drawn alike on both sides of the centre line are read on both sides. Rows 1 and 2 of the HBT array stand for rows -1 and -2, the replica's unit in row 2 for the cuts of all four units a side, and column 4 for the cuts of the stage 2 resistors in row 2 and in the lower gap. Each is read once and counted for its copies. The check fails when a line finds no metal of its net on a listed layer or a box holds no cut of its net, so a moved drawing cannot pass.

A stage's error against the replica at a fixed VB is -0.238 % per ohm a unit more than the replica's (the 1/420 above). It fails at target beyond 0.5 %, the bound of row `emitter_balance`, or when Qm's path moves the trim by more than 4 codes (below). The same figures with every sheet and cut at the specification's minimum or maximum, and with only the cuts at minimum or maximum, are printed and do not fail.

The check covers the path from each emitter to its resistor heads with VSS ideal. The VSS network beyond the resistors is not read (the `rc` estimate put about 2 ohm a unit more on stage 2 than on the replica there). Inside the kit's npn13G2 cell, only its eight emitter Via1 cuts are counted (1.1 ohm), for stage 1, the replica and Qm, whose current leaves the cell on Metal2. Stage 2's units join their plane on Metal1 as well. Current spreading in the planes and the bus patch is taken along a straight line between the two points of each piece.

## Wiring per unit

`python3 layout/emitter_paths.py build/layout/core.gds` on the drawn geometry, before this change (the drawing of commit e9c82f8, with the pieces of that drawing) and after it:

| Corner | Stage 1 (ohm) | Stage 2 (ohm) | Replica (ohm) | Stage 1 against the replica | Stage 2 against the replica |
|---|---|---|---|---|---|
| Before, target | 31.98 | 32.60 | 34.32 | +0.56 % | +0.41 % |
| Before, every cut at 20 ohm | 65.27 | 48.61 | 53.72 | -2.75 % | +1.22 % |
| Before, every cut at 5 ohm | 18.94 | 26.78 | 27.27 | +1.98 % | +0.12 % |
| After, target | 31.50 | 32.60 | 32.32 | +0.19 % | -0.07 % |
| After, minimum | 20.78 | 23.39 | 22.99 | +0.52 % | -0.10 % |
| After, maximum | 54.57 | 52.00 | 52.45 | -0.51 % | +0.11 % |
| After, every cut at 5 ohm | 23.18 | 26.78 | 26.16 | +0.71 % | -0.15 % |
| After, every cut at 20 ohm | 52.17 | 48.61 | 49.28 | -0.69 % | +0.16 % |

The cut rows keep the metal at target. Before the change, stage 1 carried about 24 of its 32 ohm a unit in Via1 to Via4 cuts, against 13 of stage 2's and 15 of the replica's. The ET1 strips (single rows of two Via1 cuts at the head and each crossing, four Via2 cuts onto the bus) gave 15.8 ohm of it. The change gives stage 1 the replica's mix:

- The ET1 strips are 1.4 um wide, with two rows of cuts at the head (grown 0.5 um into the lower gap), at each crossing and onto the run (six cuts each), and a 0.34 um Metal2 run between the landings.
- The ET1 taps (36 Via3, 36 Via4 and nine TopVia1 each) sit 4.5 to 7.5 um either side of the centre line, beside the TAP2 drop. Each reaches its strip through a 0.34 um Metal3 run with a loop 2.3 um high, in place of the full-width ET1 bus.
- The replica's EREP drops land 1 um below the EREP bus, on 18 Via3 cuts each in place of 9.

Stage 1 now carries 14.4 ohm a unit in Via1 to Via4 cuts and 3.5 ohm in TopVia1 and TopVia2, stage 2 13.1 and the replica 13.9. The narrow runs hold the current density check's 20 % margin (30 %).

Two earlier steps had balanced the groups on a hand estimate, from 65.2, 41.8 and 53.9 ohm a unit (commit 9b1ed50) to 32.6, 31.3 and 33.9 ohm (commit 795b01a), by widening every strip and drop, filling every stack and then giving stage 2's extra strap and drop back to the others with single rows of cuts in the ET1 strips. That estimate solved the `rc` netlist outside the HBT array and worked the array out by hand, with scratch scripts that were not kept. On that drawing the check gives 31.98, 32.60 and 34.32. The check counts the npn13G2 cell's Via1 cuts (1.1 ohm) for stage 1 and the replica, which the hand estimate left out. Stage 2 lies 1.3 ohm higher in the check, mostly in the strap and drop below row -2 (9.4 ohm a unit), which the check takes from the row -2 stack to the middle of the bus, and in the resistor array, where the check treats the riser and the lower-gap plane as a tree and the hand estimate solved the `rc` network. Neither method resolves much better than 1 ohm a unit. The check's figures are the ones that now gate `make layout`.

The capacitance-only extraction (`signoff sim signoff/core.toml core --corner tt,ff_cold`, build/runs/core_et1) gives 70.84 and 67.50 fF at B2, 59.81 and 56.71 fF at C2, and -40.29 and -41.58 dB of `q2_isolation` at tt and ff_cold, the same as with ET1 as before (build/runs/core_qm). ET1 falls from 45.8 to 37.0 fF, mostly to VSS, and VQM from 54.8 to 50.5 fF. `signoff sim signoff/ditvlna.toml sparam --corner ff_cold` gives k_min 7.806 and common-mode mu 1.282 both before (commit e9c82f8, drawn and run in a copy outside this tree) and after (build/runs/sparam_et1), and CMRR falls from 46.2 to 44.6 dB.

## Qm and the trim range

The regulator holds the VQM bus at VSET where Qm's strap lands on it at the west end, and Qm's current runs on along the bus and up the riser to its resistor. With Qm's wiring Re up to that point and Rb beyond it, the replica's Rw a unit and S = 1/420 per ohm, Qm's current at the trimmed VB is I (1 + S (Rw - Re - Rb)), and VSET = I_Qm (340 + Rb). On the capacitance-only extraction VSET is I times 340, so the trim ends I (Rb + (340 + Rb) S (Rw - Re - Rb)) higher on silicon, at 0.68 mV a code. Equal wiring over Qm's whole path does not cancel this, because Rb stays in VSET. It cancels when Qm's wiring up to the bus exceeds the replica's by about 0.17 Rb.

Rb is 19.7 ohm by the check (49 um of the 0.6 um VQM bus, the 0.6 um Metal2 riser and two cuts at each end of it). Before this change Re was 20.7 ohm, and the trim would end 10.7 codes higher (7.3 mV). The hand figure of 15 ohm and 14 codes counted only the run, its Via3 and the strap, and took Qm's current as equal to the replica's. Qm's run and strap are now 0.34 um wide (1.0 um at the strap's foot and under the run's Via3), and its emitter lands on two Via2 cuts in place of twelve. Re is 34.8 ohm against the replica's 32.3, and the trim ends 0.5 codes higher, 0.3 to 0.4 codes at the other corners of the table above. These are figures of the check on the drawn geometry, not simulations. The simulated codes (39 at tt) do not move, because the capacitance-only extraction sees no wiring. VQM is 4.3 fF lighter on that extraction, and `signoff sim signoff/ditvlna.toml dac --corner tt` (build/runs/dac_wiring) still gives 80.3 degrees of phase margin in the VB loop, 134 ns of settling and Qm's emitter 0.67 mV from VSET, the figures of the README's results.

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

`signoff sim signoff/ditvlna.toml top --corner tt` on the capacitance-only extraction. The first two runs had the lumped T1 with 5.17 ohm a half. The later runs left the mismatch samples out (`--samples 0 -j 1`); the first one ran them too, and its nominal run is given.

| Run | Drawing and resistors | Code | Stage 1 | Stage 2 | Gain at 61 GHz |
|---|---|---|---|---|---|
| build/runs/top_c_before | before the change | 39 | +0.27 % | +0.05 % | 18.04 dB |
| build/runs/top_c_final | final (795b01a) | 39 | -0.83 % | +0.05 % | 18.03 dB |
| build/runs/top_wiring | this change, lumped T1 with the drawn winding's 0.3 ohm a half | 39 | +0.30 % | +0.03 % | 18.30 dB |

The capacitance-only extraction sees none of the wiring, so these figures move only with the resistors. Stage 1 reads 1.1 % lower because its resistors no longer absorb the lumped winding's 5.17 ohm, which a drawn T1 (0.3 ohm a half) gives back (design note "Trim spread over mismatch"). With the wiring that the check gives, the drawn core would add about +0.19 % to stage 1 and -0.07 % to stage 2 at a fixed VB.

A `top` run with the core extracted as `rc` (a scratch copy of `signoff/ditvlna.toml` under `build/`) did not finish within the 10 minutes that the bench then allowed (build/runs/top_rc_after). With the bench's limit raised to 40 minutes in the scratch copy it took 19 min 29 s (build/runs/top_rc_long), against 5 min 13 s and 4 min 29 s for the same run on the capacitance-only extraction (build/runs/top_c_after, build/runs/top_c_final), each alone on one core while other work shared the machine. That is 3.7 times as long, so `signoff/ditvlna.toml` keeps the core at `c`. The `rc` run ended on code 63 (`trim_code_edge`), with stage 1 at +6.47 %, stage 2 at +0.53 % and 18.00 dB of gain. Its replica carries the misplaced 4 mA of the root unit, about 28 mV more than the drawn replica drops, which alone takes the needed VSET beyond the DAC's top, so the run does not tell the drawn core's code.

## Attempts that failed

- The first ET1 crossing started 0.18 um above the replica's head in column 1, which M1.e (0.22 um beside a wide line over more than 1 um) refused. It starts 0.23 um above it.
- The first EREP drops were 4 um wide and the Metal4 bar ran from each drop to the strips. On the east side both crossed the VSS strap that rises at x = 40 um, and LVS found EREP shorted to VSS. The bar then stopped 0.5 um short of it on both sides, and was dropped in the balancing step.
- Replica strips of 1.2 um failed the current density check at the Metal1 crossing (1.2 mA of capacity for 1.05 mA with its 20 % margin), so they are 1.4 um.
- An ET1 stack only as wide as the 1 um strip left no room for TopVia1's 0.42 um enclosure (TV1.d). The stack was 2 um wide and covered the strip, and now sits beside the TAP2 drop.
- The first EREP landings below the bus were filled with Via3 over the whole drop, on top of the cuts that the drop had already put over the bus, and DRC refused the overlapping cuts (V3.a, V3.b). The drop is now filled once, over the landing and the bus together.
- A straight narrow Metal3 run from each ET1 tap to its strip left stage 1 at +0.48 % of the replica, too near the check's 0.5 %. The loop adds 4.6 um to each run.
