# RF wire loads and feed inductance

The schematic carries an estimate of every RF wire in the core until the core is drawn. The estimate comes from a floor plan that follows the architecture's Core layout section. Capacitance goes into the estimated-wire-loads part of `ip/core.sp` as kit `cparasitic` lines, so it follows the capacitor corner. Inductance goes into the lumped block at the far end of each route (`lfe` and `lfb` of `xfmr_boost`, `lfp` and `lfs` of `xfmr_inter`, `lf` of `coil_out`). The core's extraction holds capacitance only, so these parameters count the route inside the core as well as the feed from the core's port to the block.

## Floor plan

The npn13G2 cell is about 6.7 x 7.1 um. Units abut along a row at 7.1 um, and rows sit 9.0 um apart, which leaves a 2.3 um channel between rows. Adjacent rows are mirrored, so two rows share one channel of collector lines and the next channel of base lines. The array has nine rows of eight sites (81 x 57 um). The outer rows are dummy rows, and the seven inner rows hold the 40 Q2 and neutralisation units, Q1P, Q1N and Qm with one dummy at the centre, the eight replica units (two in each quadrant) and four more dummies.

The rows run north to south. T1 faces the west edge, T2 the north edge and the output coil the south edge, and the bias, code and supply ports leave on the east edge. Every Q2 row then reaches both of its lumped blocks directly. Each lumped block is placed 10 um from the core's edge.

| Net | Route | Capacitance | Inductance |
|---|---|---|---|
| E1P, E1N | Q1 emitter at the centre, TopMetal1 2 um wide and 4 um from its pair, 45 um to the west edge, then a 10 um feed to T1 | 7 fF | 55 pH |
| B1P, B1N | Q1 base, Metal5 1 um wide and 3 um from its pair, 45 um to the west edge, then a 10 um feed to T1 | 5 fF (4.2 estimated) | 55 pH |
| C1P, C1N | Q1 collector, TopMetal1 2 um wide over the Q2 rows, 33 um to the north edge, then a 10 um feed to T2 | 8 fF (5.3 estimated) | 45 pH |
| B2P, B2N | three shared Metal3 line pairs (0.6 um wide, 2 um apart, 57 um long), a 40 um Metal5 bar along the north edge, 20 via stacks, then a 10 um feed to T2 | 22 fF | 20 pH |
| C2P, C2N | the same on the collector side, with the bar along the south edge and a 10 um feed to the output coil | 22 fF | 20 pH |

Where the estimate falls under the allowance of the architecture's Budgets (8 fF at C1, 5 fF at B1), the allowance is used.

## How the figures were estimated

Capacitance per micrometre comes from the kit's Magic extraction table (area, fringe and sidewall terms for each metal). Each line counts its area and outer fringe to the substrate, half a fringe on the side that faces its pair, and twice its sidewall coupling to the pair, because the differential signal sees the coupling capacitance doubled. A via stack from Metal1 to Metal3 counts 0.15 fF, and one to TopMetal1 counts 0.6 fF. The resulting figures are 93 aF/um for a Metal3 row line, 84 to 91 aF/um for Metal5 and 142 aF/um for TopMetal1. Common mode sees only the ground part (about 60 %), so the loads are slightly pessimistic for common mode.

Inductance is taken as 1 pH per micrometre of route. Q1's nets are single routes from the centre, so the whole length counts. The Q2 nets are distributed: each row line carries a third of the current and is tapped along its length, so it counts a third of its length (19 pH), and the three branches and the bar in parallel give about 10 pH, plus 10 pH for the feed. Each feed has the same Q of 12 at 61 GHz as the windings, and a DC resistance of its own length on TopMetal2 (design note "Lumped windings' DC resistance"). A 10 um feed on TopMetal2 adds about 1 fF, which is left inside the blocks' substrate estimates (5 and 6 fF at each winding end) rather than added.

## Sensitivity

The base feed of Q2 matters most. Q2's 20 units present a low input impedance, so 35 pH of base inductance (a route from the far end of the array) resonated with their input capacitance and pulled the gain peak down to about 48 GHz. In a scratch testbench on the schematic at ss_hot, with the trim code fixed at the bench's value and the first-cut blocks, that inductance alone took S21 at 61 GHz from 12.7 to 5.3 dB. The rows therefore run straight to the T2 and output-coil edges, and the drawn core must keep the B2 and C2 routes at least this short. In the same testbench, 50 to 60 pH on the Q1 routes moved S21 at 61 GHz by less than 0.5 dB.

The RF figures in the design note on S21 at ss_hot were simulated with these loads and feeds.

## After the drawing

The core is now drawn, and its extraction replaces the capacitance estimates above (`ip/core.sp` no longer carries them). The floor plan changed on the way: T1 and T2's primary face the north edge, T2's secondary the east edge and the output coil the west edge, and the rows run east to west. The extraction gave about 49 fF on each B2 and C2 pin against the 22 fF estimated, and 6 to 7 fF on the stage 1 pins, close to the estimates. The feed inductances stay as estimated, and the drawn routes agree with them by the same method. The design note "Core layout" has the comparison net by net.

## Current density in the supply-path resistors

### Cause

The kit's resistor model warned that the current density in `xrto` and `xrpt2` was above its limit (`Irb current density is greater than specified by jmax`) in the `sparam` and `noise` logs. The kit's model card for rsil sets no limit, so the model's default of 100 A/um applies, and the warnings came from the solver's first iterations of an operating point, before gmin stepping, not from the solved operating point. The real limit is in the SG13G2 Process Specification (sections Rsil and Maximum Current Densities): the current of rsil is limited by its contacts, at 0.3 mA per contact. The kit's PCell places the head contacts at a 0.34 um pitch with 0.07 um of enclosure, so a head of width w holds floor((w - 0.14 um + 0.18 um) / 0.34 um) contacts. At 10 um, `xrto` had 29 contacts (8.7 mA) for its 10 mA, over the limit.

### Fix

Both resistors are wider and longer at the same resistance.

| Resistor | Current at tt | Before | Contacts, limit | After | Contacts, limit |
|---|---|---|---|---|---|
| `xrto` (VCC2 to the output-coil tap) | 10 mA | 10 x 3.5 um, 3.35 ohm | 29, 8.7 mA | 20 x 8.4 um, 3.39 ohm | 58, 17.4 mA |
| `xrpt2` (VCC1 to the T2 primary tap) | 1 mA | 2 x 2.6 um, 13.5 ohm | 6, 1.8 mA | 10 x 17.3 um, 13.0 ohm | 29, 8.7 mA |

`xrpt2` was within the limit already, but at 2 and 4 um it still drew the solver's warning in the `sparam` run at tt. At 10 um no current-density warning is left in the `sparam`, `noise`, `dac` and `top` logs at tt, ss_hot, ss_cold and ff_cold (schematic, `signoff sim signoff/ditvlna.toml sparam noise`, `dac` and `top --samples 0` with `--corner tt,ss_hot,ss_cold,ff_cold`). The other rsil in the RF section, `xrst2`, carries only base current (about 20 uA).
