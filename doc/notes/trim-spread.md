# Trim spread over mismatch

After the self-trim, each stage carries the replica's unit current times the ratio of their emitter paths. Everything that differs between a stage and the replica reaches the stage current, reduced by the degeneration. This note lists the terms that were measured on the schematic at tt, how each was removed or balanced, and the spread over 100 fixed-seed mismatch samples.

## Spread before the fix

Ten samples of `top` at tt (`signoff sim signoff/ditvlna.toml top --corner tt --samples 10`, schematic) put stage 1 at -3.92 to +2.35 % (mean -0.77 %, sigma 2.23 %) and stage 2 at -0.63 to +2.38 % (mean +0.65 %, sigma 0.86 %).

To split the terms, a scratch deck ran the trim search of the `sparam` testbench (one operating point a bit, the comparator replaced by the sign of SREF minus SREP) and printed the stage currents and the area of every HBT. The scratch decks are not kept in the project. Over samples 1 to 100 at tt it gave these figures.

| Stage | Mean | Sigma | Own area part | Replica area part | Rest |
|---|---|---|---|---|---|
| Stage 1 | -0.76 % | 1.56 % | 1.37 % | 0.62 % | 0.28 % |
| Stage 2 | +0.34 % | 0.76 % | 0.44 % | 0.64 % | 0.25 % |

The parts come from a least-squares fit of each stage error on the mean log-area of the stage's own units and of the replica's. The fit gives an area factor of 0.19 for stage 1, 0.18 for stage 2 and 0.17 for the replica, as the architecture expects at J = 0.5 mA and D = 170 mV. The rest holds the quantisation (an LSB of 0.4 %, so about 0.12 %), the reference copy and the resistor ratios.

Samples 1 to 10 of this search draw the same devices as `top`, so the two can be compared sample by sample. The final codes of `top` differed from the search by -2, -1, +1, +5, +1, 0, -1, +3, 0 and +5 LSB. The comparator therefore added about 1 % of sigma in `top`, against the 0.35 % of the budget, and this was the missing term. The comparator testbench with a ramp of ±6 LSB over 12 us, in a scratch copy run over 30 samples at tt, gave an offset sigma of 1.93 LSB (0.77 % of the current) with the old sizes.

## Systematic terms

Each term below was measured at tt without mismatch, with the trim search, by removing one cause at a time in a scratch copy of the netlist.

| Term | How it was measured | Stage 1 | Stage 2 |
|---|---|---|---|
| T1 emitter winding, 5.05 ohm a half, not counted in the stage 1 emitter resistors | winding resistance set to zero | -1.19 % | 0 |
| stage 1 base current through the T1 base winding and the 216 ohm `xrbt1` | `xrbt1` shorted | -0.14 % | 0 |
| stage 2 base current through the 50 ohm `xrst2` | `xrst2` shorted | 0 | -0.32 % |
| replica VCE 0.13 V lower (collector at SREP), so the RF units run hotter | VCC1 and VCC2 lowered to the replica's VCE | +0.30 % | +0.25 % |
| self-heating alone | `selft=0` on every npn13G2 | +0.31 % | +0.27 % |
| reference copy at 80 x IREF | static comparator threshold 4017.8 uA against 4000 uA | +0.45 % | +0.45 % |

The VCE term disappears with self-heating off, so Early effect is negligible (VEF is 189 V). The reference copy runs high because its cascode sits at 0.68 V of VDS against 0.22 V in the input branch, so TAIL1 sits 19 mV above TAIL0, and the 6.7 um long mirror devices at 0.35 V of VDS still have a gds of 0.29 per volt of their current. The copy error stays between +0.41 and +0.50 % at all four corners. A cascode gate made from stacked diodes of each kind moved it to between -0.37 and +0.44 %, which is worse, so the mirror was left as it is and its offset is taken out with the replica.

The nominal trim left stage 1 at -0.50 % and stage 2 at +0.45 %, so the stages were 0.96 % apart. Only the T1 winding term is large, and it belongs in stage 1's emitter resistors (`xre1_1` and `xre1_2`), which would need about 335 ohm a unit instead of 340 ohm.

## Fix

### Comparator

The preamplifier pair is four times larger (320/1.5 um, 480 um2, 0.25 mV of sigma) and wider for its length. With its 6 kohm loads its gain rose from about 4.5 to about 6 at the same 100 uA, but the loads are now about 4.5 kohm for headroom, which brings the gain back near 4.5. The StrongARM pair is 64/1 um, and the latch devices are 12/0.25 um instead of 2/0.13 um. The offset was measured with ideal SREP and SREF sources and a ±3 mV ramp over 6 us, in a scratch copy over 30 samples at tt.

| Attempt | Preamplifier pair | StrongARM pair | Latch | Offset sigma | Result |
|---|---|---|---|---|---|
| 1 | 320/1.5 um | 32/1 um | 4/0.4 um | 0.65 mV (0.43 %) | over the budget |
| 2 | 320/1.5 um | 64/1 um | 8/1 um | none | both outputs fell to about 0.5 V before the slow latch resolved, the SR latch saw set and reset together and DEC glitched on every decision |
| 3 | 320/1.5 um | 32/1 um | 8/0.4 um | 0.52 mV (0.35 %) | `comparator_kickback` 0.23 LSB at tt |
| 4 | 320/1.5 um | 32/1 um | 12/0.25 um | 0.46 mV (0.31 %) | the preamplifier left saturation at ff, 85 C and 1.14 V |
| 5 | 320/1.5 um, 4.5 kohm loads | 64/1 um | 12/0.25 um | 0.52 mV (0.35 %) | kept |

With attempt 1, mismatch in the preamplifier alone gave 0.26 mV, in the StrongARM alone 0.73 mV and in its latch devices alone 0.46 mV (13 samples each), so the latch was the main term. In attempt 3 the threshold depended on the direction of the ramp (+0.17 mV rising, +0.02 mV falling). Near the threshold the slower latch did not resolve within the evaluation half-period, and the SR latch kept the previous decision. Doubling the kickback capacitors on PA and PB did not change the 0.23 LSB, so it was not kickback. The shorter latch devices of attempt 4 resolve in time, and the rising and falling ramps then agree within the 0.017 mV step. Attempt 4 lost the preamplifier's gain at the fast, hot crossings, and attempt 5 lowers its loads and doubles the StrongARM pair (design note "Comparator preamplifier headroom").

### Base-current drops and the replica

`xrbt1` is now a 50 ohm rsil resistor, which leaves 0.1 mV of stage 1 base-current drop at the T1 base tap.

A first fix balanced the stages with a 125 ohm `xrst2`, so that stage 2's base-current drop offset most of the T1 winding drop of stage 1. Base current follows beta, so this balance held at tt only and left stage 2 at -1.32 % at ss_hot. The winding drop is a fixed resistance in stage 1's emitter path, so it is now taken out there. The stage 1 emitter resistors (`xre1_1`, `xre1_2`) are 6.19 um long, about 335 ohm, so that each unit's half-winding and feed (about 5.5 ohm at the present T1) and its share of the tap resistors add up to the 340 ohm of the other groups. `xrst2` is back at 50 ohm. Note that a change to T1's emitter inductance or to its feed moves this balance, because the lumped block sets its series resistance from Q = 12.

The replica's emitter resistors are then 6.25 um long (about 338 ohm), 0.5 % short. That takes out the reference copy (+0.45 %), the replica's lower VCE (+0.3 %) and stage 2's base-current drop (-0.3 %) together. The trim search without mismatch (a scratch copy of the `sparam` search that prints the stage currents, schematic) then gives these stage errors. They are the same as those of `top` at each corner, because the comparator picks the same code.

| Corner | Code | Stage 1 | Stage 2 |
|---|---|---|---|
| tt | 39 | +0.20 % | +0.04 % |
| ss_hot | 38 | +0.32 % | -0.54 % |
| ss_cold | 35 | +0.22 % | -0.14 % |
| ff_cold | 46 | -0.12 % | +0.06 % |

In the fit of the 100 search samples, the error at zero log-area deviation lies 0.14 % below the figure without mismatch for stage 1 and 0.06 % below for stage 2, because the stage current is not linear in the area. The means over many samples are therefore expected near zero.

## Result

`make mismatch` runs the `top` testbench over 100 fixed-seed samples at tt through `signoff/extra/mismatch.toml`, which adds a row on each stage's error, and prints each stage's mean, sigma and worst sample with `benches/mismatch_stats.py`. The configuration lives outside the folder of configurations that CI runs.

A copy of `top` without the tone ran the same samples in two thirds of the time and gave the same mean, sigma and worst to the last printed digit, but it repeated most of the `top` deck, so it was dropped. A version of that copy that let the step grow to 20 ns after the search stopped with a time step too small at a clock edge in two of its first 22 samples.

The run below (`make mismatch` on eight cores, that is `signoff sim signoff/extra/mismatch.toml top --corner tt --samples 100 --out build/runs/mismatch -j 8`, schematic) took 24 minutes.

| Stage | Mean | Sigma | Worst | Aim |
|---|---|---|---|---|
| Stage 1 | -0.01 % | 1.58 % | +3.46 % (sample 34) | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 2 | -0.01 % | 0.80 % | -2.00 % (sample 18) | mean at most 0.5 %, sigma at most 1.6 % |

The final codes lie between 17 and 49. Both means are centred, and stage 1 meets its sigma aim by very little. With the comparator before its headroom mend (6 kohm preamplifier loads, 32/1 um StrongARM pair) the same run gave 1.60 % and 0.81 %. Before the fix, the comparator-free search gave 1.56 % over the same seeds, of which its own area gives 1.37 % and the replica's 0.62 %, so the HBT areas alone take 1.50 % of the 1.6 %. A replica of 16 units would bring its part to 0.44 % at 4 mA more in the replica and in the reference copy.

With the first fix (`xrst2` at 125 ohm, the replica 0.5 % long) the same 100 samples gave stage 1 at -0.28 % mean and 1.57 % sigma and stage 2 at +0.22 % and 0.80 %, on the circuit before the RF blocks and the DAC were changed.

The comparator testbench gives a threshold error of 0.060 LSB at tt and 0.030 LSB at ss_cold (`signoff sim signoff/ditvlna.toml comparator --corner tt,ss_hot,ss_cold,ff_cold`, schematic), against the 0.1 LSB of `comparator_kickback`. At ss_hot and ff_cold, where that row does not apply, it gives 0.040 and 0.099 LSB.

## On the extracted core

The same target on the extracted core (`make mismatch MISMATCH_JOBS=7`, 47 minutes, because each `top` run now carries the core's 43 dummy HBTs and its wiring capacitance) gave the table below. The final codes lie between 22 and 54.

| Stage | Mean | Sigma | Worst | Aim |
|---|---|---|---|---|
| Stage 1 | +0.01 % | 1.76 % | -5.27 % (sample 12) | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 2 | +0.05 % | 0.96 % | +2.25 % (sample 24) | mean at most 0.5 %, sigma at most 1.6 % |

The extraction adds no mismatch of its own (its capacitors carry none, and every device keeps its size), but its netlist lists the devices in another order and holds the dummies, each of which draws its own area. The same seeds therefore give a new set of samples. A sigma from 100 samples is uncertain by about 7 %, so the two runs (1.58 % and 1.76 % for stage 1) agree with one spread near 1.67 %. The sigma aim of stage 1 is missed, and sample 12 lies at 3.0 sigma, beyond the 5 % of the specification's row. The ten samples of `stage_current_mismatch` in CI stay within 2.24 %. The miss is listed in `signoff/pending`.

Stage 1's own two units give most of its spread (1.37 % in the fit above). It shrinks only with more emitter degeneration, which the 1.14 V supply does not leave, or with more units in stage 1 at a lower J, which changes the input match and the noise, so it is left for a later step.

## Stage 1 resistors for a drawn T1

The lumped T1 carries its RF loss at DC, 5.17 ohm in each emitter half-winding with its feed, which a drawn TopMetal2 winding does not (design review R26). The stage 1 emitter resistors (`xre1_1`, `xre1_2`) are therefore back at 6.28 um (340 ohm), like every other group, and the winding's 0.3 ohm counts in stage 1's emitter wiring (design note "Emitter wiring resistance"). At the same time the replica's resistors are back at 6.28 um, and the 0.5 % that they were short moved into the sense pair. Rrep's nine units are 6.305 um long (0.41 % longer than Rref), so the trim leaves the replica that much below the reference copy and takes out the same three offsets (reference copy, replica VCE and stage 2 base current) without spoiling the match of the emitter resistors.

Both runs below are `signoff sim signoff/ditvlna.toml top --corner tt` on the extracted core (capacitance only) with the lumped T1 of this tree, which still carries 5.17 ohm a half, so stage 1 now reads low by about the winding's drop. The figures are those of the run without mismatch (the second run left the samples out with `--samples 0`).

| Run | Stage 1 resistors | Replica resistors | Rrep unit | Code | Stage 1 | Stage 2 |
|---|---|---|---|---|---|---|
| build/runs/top_c_before | 6.19 um | 6.25 um | 6.28 um | 39 | 1.00269 mA (+0.27 %) | 10.0046 mA (+0.05 %) |
| build/runs/top_c_after | 6.28 um | 6.28 um | 6.305 um | 39 | 0.99171 mA (-0.83 %) | 10.0047 mA (+0.05 %) |

Stage 2 did not move, so the sense pair's ratio takes out what the short replica resistors took out. Stage 1 fell by 1.10 %, which the lumped T1 with the drawn winding's DC resistance gives back (design note "Lumped windings' DC resistance"). With both changes and the benches' supply network in place, `signoff sim signoff/ditvlna.toml top --corner CORNER --samples 0` on the extracted core (capacitance only) gives these figures (build/runs/main_top_CORNER), against the signed-off figures of the same testbench before any of the changes.

| Corner | Code before | Code after | Stage 1 before | Stage 1 after | Stage 2 before | Stage 2 after |
|---|---|---|---|---|---|---|
| tt | 39 | 39 | +0.27 % | +0.30 % | +0.05 % | +0.03 % |
| ss_hot | 38 | 38 | +0.35 % | +0.30 % | -0.54 % | -0.56 % |
| ss_cold | 35 | 35 | +0.29 % | +0.18 % | -0.14 % | -0.19 % |
| ff_cold | 46 | 47 | -0.06 % | +0.51 % | +0.06 % | +0.42 % |

The mismatch spread was not run again.
