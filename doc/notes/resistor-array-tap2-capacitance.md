# Stage 2 emitter capacitance in the resistor array

TAP2 is the common-mode emitter node of the Q2 pair. Its capacitance to VSS shorts the pair's common-mode degeneration near 70 to 75 GHz, so the common-mode stability factor of the amplifier fell under 1 on the extracted core. The first drawing of the emitter resistor array (`layout/resistors.py`) carried most of it.

## Cause

In the first drawing every unit's head went to its bus on a Metal2 strip that ran from row 0 to the top of the array, over the other units' bodies and the Metal1 VSS rails, and past the Metal3 VSS straps of every column. Stage 2's widened heads sat 0.27 um from the VSS rail of the row above. The TAP2 bus was 4 um tall and lay next to the EREP bus. On a scratch top cell that places only the array and labels its buses, the extraction gave TAP2 129 fF in all, 72 fF of it to VSS and 35 fF to EREP, and ET1 18.6 fF to EREP.

## Fix

The slot plan now keeps stage 2 in the middle columns and the replica and stage 1 at the sides:

| Row | Columns 0 to 12 |
|-----|-----------------|
| 2 | D R R 2 2 2 S1 2 2 2 R R D |
| 1 | D E 2 2 2 2 M 2 2 2 2 E D |
| 0 | D R R 2 2 2 S2 2 2 2 R R D |

Here 2 is stage 2, R the replica, E stage 1, M Qm, S1 and S2 the Rset pair and D a dummy. Every group is point-symmetric about row 1, column 6, so the centroids of stage 2 (20 units), the replica (8), stage 1 (2), Qm (1) and the Rset pair (2) all lie at (39.42, 18.82) um in the cell. Note that the replica now sits at the outer columns and stage 2 in the middle, so a linear gradient still cancels but a gradient curved across the array does not.

Row 1 is wired upside down. Its net heads face those of row 0 across the lower gap, and its VSS heads share one Metal1 rail with row 2 in the upper gap, so no stage 2 head lies beside a VSS rail. The stage 2 heads of each half are joined across the column gaps in the lower gap and taken up by one Metal3 riser (column 5, mirrored in column 7). The row 2 heads stack straight into the TAP2 bus. VSS reaches the bottom bus through Metal3 straps in the dummy columns and in column 6 only, away from every TAP2 wire.

The TAP2 bus is now the lowest of the top buses and 1.2 um tall, with 2 um of space to the next one. It is widened over the middle, where the current of both halves meets the core's drop. The replica and stage 1 strips pass under it on Metal1. The buses are, from the bottom:

| Bus | y (um) |
|-----|--------|
| TAP2 | 32.22 to 33.42 |
| VSET | 35.42 to 36.02 |
| EREP | 36.62 to 38.12 |
| VQM | 38.72 to 39.32 |
| ET1 | 39.92 to 40.92 |
| VSS | 0 to 6.0 |

The cell is 78.84 x 40.92 um. TAP2 being lowest means that the core's 4 um wide Metal4 drop onto it crosses the other four buses. That costs less than taking every stage 2 wire through the stack.

## Results

Each figure is the sum of the extracted wiring capacitors (Cw) on the net, from `signoff extract CONFIG res_t` of the scratch top cell, and on the whole core from `signoff extract signoff/core.toml core`. Both are extractions of the drawn layout, not the schematic. "Other" is every remaining node, such as the resistor bodies that Magic extracts as nodes of their own, or the HBT and DAC nodes in the core.

| Net | Array before (fF) | Array after (fF) | Core before (fF) | Core after (fF) |
|-----|------------------:|-----------------:|-----------------:|----------------:|
| TAP2 in all | 129.3 | 34.2 | 189.1 | 93.1 |
| TAP2 to VSS | 72.1 | 20.2 | 95.4 | 43.4 |
| TAP2 to EREP | 35.4 | 1.7 | 37.1 | 3.2 |
| EREP in all | 96.3 | 33.3 | 165.3 | 101.0 |
| ET1 in all | 37.7 | 17.2 | 52.1 | 30.8 |
| ET1 to EREP | 18.6 | 2.3 | 19.2 | 3.0 |
| VQM in all | 23.7 | 16.9 | 63.0 | 54.9 |
| VSET in all | 18.2 | 11.0 | 146.8 | 138.2 |

DRC of the scratch cell and of the core reports no errors, and LVS matches for both.

## Missed aim

The aim was at most about 25 fF on TAP2 within the array. The best drawing gives 34.2 fF. The 20 stage 2 units carry a floor of about 17.6 fF on their own, because each kit rppd head adds 0.66 fF to the substrate and 0.2 fF to its own body, as a scratch cell of bare units with labelled heads showed. A Metal3 bus that spans the array adds about 4 to 5 fF at any height, since the fringe along its 79 um edges dominates. The common centroid keeps six stage 2 units in row 0, so about 14 of the 20 must rise through rows 1 and 2.

The attempts, each measured on the scratch cell:

| Attempt | TAP2 (fF) |
|---------|----------:|
| New plan, rows 0 and 1 facing, TAP2 bus 2 um tall and lowest | 36.8 |
| TAP2 bus 1.0 um tall instead of 2 um | 34.8 |
| 4 um instead of 2 um of space to the VSET bus | 36.5 |
| Riser 0.6 um wide instead of 3.5 um | 35.2 |
| TAP2 bus 1.2 um tall, replica and stage 1 strips under it on Metal1 | 34.4 |
| Metal2 doubling only beyond the heads, row 2 stacks clear of the bodies (kept) | 34.2 |

The 0.6 um riser and the 1.0 um bus were not kept, because they would carry 3.5 mA and 5 mA on well under 1 um of width. You should know that the joined heads in the lower gap still carry up to 1.5 mA on about 1.1 um of Metal1 and Metal2, and that the core's drop passes all 10 mA through the Via3 cuts over the 1.2 um bus.
