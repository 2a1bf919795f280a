# Core layout

The core is drawn by `layout/core.py` with klayout.db (`make layout` writes `build/layout/core.gds`). It places the kit's fixed npn13G2 cell and the kit's PCells, and every wire is a box placed by the scripts: `layout/hbts.py` (HBT array), `layout/resistors.py` (emitter resistor array), `layout/dac.py` (DAC and its switches) and `layout/core.py` (the joins and the ports). The core is 104.0 x 199.6 um. `signoff run signoff/core.toml` passes DRC, LVS and extraction, and its `core` bench.

![Layout of the core](../img/core_layout.png)

## Floor plan

The HBT array sits at the north end, the emitter resistor array below it and the DAC at the south edge. The RF ports leave on the upper metals at the three edges that face the lumped blocks, and every bias, code and supply port leaves on the south edge.

| Edge | Ports | Metal | Faces |
|---|---|---|---|
| North | E1P, E1N | TopMetal2 | T1 emitter winding |
| North | B1P, B1N | TopMetal2 | T1 base winding |
| North | ET1 (on the symmetry line) | TopMetal1 | T1 emitter centre tap |
| North | C1P, C1N | TopMetal1 | T2 primary |
| East | B2P, B2N | TopMetal1 | T2 secondary |
| West | C2P, C2N | TopMetal1 | output coil |
| South | VB, SREP, VQM, VSET, PG, VDD | Metal4 | bias |
| South | VSS | Metal4 | |
| South | CODE0 to CODE5, HALF | Metal2 | trim logic |

Both phases of every RF pair leave on one edge, mirrored about the array's centre line where the edge allows it.

## HBT array

The units abut along a row at 6.7 um, and rows sit 8 um apart. Adjacent rows are mirrored, so each channel between two rows carries either collector lines or base lines, four Metal3 tracks at most, reached by Metal2 stubs from each unit's strips. A ring of dummy units (the outer rows and columns) and five dummies inside fill the 9 x 10 sites, so every active unit has the same neighbours. The dummies have every terminal on VSS and are joined to a ptap guard ring.

| Row | Sites, west to east |
|---|---|
| 3 | QR, QDP, QDN, QDP, QDN, QDP, QDN, QR |
| 2 | D, QDN, QR, Q2P, Q2N, QR, QDP, D |
| 1 | Q2N, Q2P, Q2N, Q2P, Q2N, Q2P, Q2N, Q2P |
| 0 | D, D, QM, Q1P, Q1N, D, D, D |
| -1 | Q2P, Q2N, Q2P, Q2N, Q2P, Q2N, Q2P, Q2N |
| -2 | D, QDN, QR, Q2N, Q2P, QR, QDP, D |
| -3 | QR, QDP, QDN, QDP, QDN, QDP, QDN, QR |

QDP and QDN are the neutralisation units (collector on C2P or C2N, base and emitter on the opposite base), QR the replica and QM the follower. Taking the array's centre as the origin, the centroids of Q2P, Q2N, the replica and the Q1 pair all fall on it, QDP and QDN sit 1.7 um either side, and Qm sits 10 um west of it in the centre row. The lower rows swap the P and N phase of the upper rows, so each phase of Q2 has its centroid on the centre. In the resistor array every group (stage 1, stage 2, replica, Qm and Rset) is common-centroid on one point, 64 um south of the HBT array's centre on the same line.

Q2's emitters are joined along rows 1 and -1 (and across the centre of rows 2 and -2) by Metal1 and Metal2 planes, which hold P and N emitters next to each other. A Metal4 strap on the centre line, 4 um wide and 6.4 um below row -1, takes the plane down to the resistor array. Q1 rises straight to the north edge from the centre, and ET1 runs on the centre line between its two emitters. The edge straps (Metal4) carry C2 on the west side and B2 on the east side with 2.5 um between the phases, and the bias nets beyond them.

## Extraction against the estimates

Magic's extraction (capacitance only, `signoff extract signoff/core.toml core`), summed per net from its netlist, against the estimates that the schematic carried before the core was drawn (design note "RF wire loads and feed inductance"). The extracted figures count every capacitor on the net, to VSS and to every other net.

| Net | Estimate (fF) | Extracted (fF) | Largest parts |
|---|---|---|---|
| E1P, E1N | 7 | 6.0 | B1 1.4, the other phase 1.1, VSS 1.1 |
| B1P, B1N | 5 | 7.0 | VSS 2.9, E1 1.4, B2 1.3 |
| C1P, C1N | 8 | 6.7 to 7.2 | VSS 2.4, C2 1.2 to 1.7, E1 0.9 |
| B2P, B2N | 22 | 48.5 to 48.8 | VSS 15 to 18, the other phase 9.2, VB 7, TAP2 6 |
| C2P, C2N | 22 | 48.8 to 50.6 | VSS 14 to 17, the other phase 7.9, SREP 7, TAP2 6 |
| ET1 | none | 30.8 | VSS 11, VQM 5.5, TAP2 4.6 |
| TAP2 | none | 93.1 | VSS 43, B2 and C2 6 each |

The estimates caught stage 1 but not stage 2: each B2 and C2 line passes the whole array (four tracks of about 55 um, the edge strap and 20 stubs), and the coupling to the bias lines in the same channels, which the floor-plan estimate had left out, adds about 15 fF. The `core` bench reads the same thing at the ports (`signoff sim signoff/core.toml core`): at tt the differential capacitance is 70.6 fF at B2 and 58.0 fF at C2 on the extraction, against 54.7 and 43.0 fF on the schematic with its 22 fF estimates, at ss_hot 74.1 and 61.4 fF. The lumped blocks are tuned on the extraction (design note "S21 at ss_hot").

## Over-neutralisation by the neutralisation units' own metal

The stability figures in this and the next two sections come from the `sparam` deck of a `signoff sim signoff/ditvlna.toml sparam --corner ff_cold` run on the extracted core, run again by hand on copies of its netlist in which single capacitors were removed or scaled, with the old lumped blocks. Those scratch copies are not kept.

### Cause

Each neutralisation unit ties its emitter plate to the opposite base, and that plate lies 0.24 um from the unit's own collector strip. The extraction gave 3.1 to 3.3 fF from each collector to the opposite base against 0.7 fF to its own, so the ten units a side over-neutralised Q2 by about 2.5 fF a side. With the first drawing, stage 2's extracted loads alone took the differential K at ff_cold to -1.16 at about 77 GHz, and removing only those cross capacitors from the netlist restored 4.6.

### Fix

Eight neutralisation units a side (the two sites at the ends of rows 2 and -2 became dummies, in the schematic too). K at ff_cold is then 5.2 with stage 2's extracted loads, and the `core` bench's differential isolation of stage 2 is -38.9 to -41.4 dB over the four corners, against -39.2 to -43.9 dB on the schematic with ten units a side.

## Stage 1 routes

### Cause

In the first drawing the B1 and C1 risers both ran on TopMetal1, 2.4 um apart for about 40 um, and B1 shared a channel's neighbouring track with B2N. B1 then carried 8.5 fF with 1.5 to 2.0 fF to C1, a feedback path in the common-base stage.

### Fix

B1 rises on TopMetal2 and takes the channel track farthest from the stage 2 lines. C1 to B1 fell to 0.4 fF and B1 to 7.0 fF.

## Common-mode load on TAP2

### Cause

TAP2 carried 189 fF on the first drawing, 95 fF of it to VSS and most of it in the resistor array's wiring. That capacitance shorts stage 2's common-mode degeneration around 70 to 75 GHz. With the old lumped blocks the common-mode stability factor fell to 0.19 at ff_cold, and removing only the TAP2-to-VSS capacitor from the extracted netlist restored 1.31.

### Fix

The resistor array was rewired (design note "TAP2 capacitance in the resistor array"), which brought TAP2 to 93 fF in the core (43 fF to VSS). With the old lumped blocks, common-mode mu then rose to at least 1.33 at tt, ss_hot and ss_cold and to 0.74 at ff_cold (`signoff sim signoff/ditvlna.toml sparam`, extracted). The lumped blocks were tuned again on this extraction.

## Rules met on the way

Via arrays of more than three rows and columns take the 0.29 um spacing of V1.b1 to V4.b1, and `layout/kit.py` widens its cut pitch for them. ET1's TopMetal1 route on the centre line came 1.58 um from Q1's emitter pads (TM1.b asks 1.64 um), so the TopMetal2 risers of E1 stand 1 um outward of the emitters.

## Kit facts used

These facts of the kit and the tools were checked on this machine while drawing. The kit's PCells (SG13_dev) load in `$PYTHON_EXE` with `KLAYOUT=1` and the kit's two Python folders on the path, and take sizes as strings ('5u'). The fixed npn13G2 cell of `sg13g2_pr.gds` is 6.7 x 7.11 um with its emitter on Metal1 and Metal2 at the centre, the base strip 1.14 um below and the collector strip 1.13 um above it, and units abut on their substrate rings with no DRC error. Its substrate ring has no contacts, so the array has a ptap guard ring. The via_stack PCell's 2 x 2 stacks leave legal pads. ptap1 and ntap1 stay PCell instances, and the GDS is written without context information. LVS drops dummies with every terminal on one net, so the schematic holds no dummies, while the extracted netlist keeps them as devices.

## Known weak spots

- The first drawing broke the DC current limits of the SG13G2 Process Specification, section 2.15, on stage 2's collectors and emitters, the replica and the VSS return. The repair, its check and its cost in capacitance are in the design note "Core current density". The extraction figures in this note are those of the first drawing.
- The extraction holds no inductance. The feed inductances of the lumped blocks still rest on the estimate in the design note "RF wire loads and feed inductance", and the drawn routes agree with it by the same method (1 pH per um, a row line counting a third of its length): about 8 pH from the B2 and C2 ports to the four row lines in parallel plus the 10 um feed, against 20 pH, and 38 to 48 um of riser from Q1 to the north edge plus the feed, against 45 to 55 pH.
- The 43 dummy HBTs are simulated with the rest, so one `top` run at tt takes about 3 minutes.
