# Lumped windings' DC resistance

Each half-winding and each feed of the lumped blocks (`xfmr_boost` for T1, `xfmr_inter` for T2, `coil_out` for the output coil) carries two loss elements. A series resistor holds the DC resistance of the drawn conductor, and a loss section holds the rest of the loss that gives Q = 12 at 61 GHz. The section is a resistor 2r across an inductor 2r/ω61, where r is the loss at 61 GHz above the DC resistance. Its resistance grows with the square of frequency below 61 GHz and approaches 2r above, and the inductor shorts it at DC, so it carries no bias current.

At 61 GHz the section adds r of resistance and r/ω61 of inductance. A feed gives up that inductance from its own series inductor. A winding gives it up from its coupled inductor, and the block raises each coupling by the square root of the ratio of the inductances, so every self and mutual inductance at 61 GHz is unchanged. Every branch of each block therefore has exactly its former impedance at 61 GHz, and the parameters `le`, `lb`, `lp`, `ls`, `l`, `kh`, `km`, `kx` and the feeds keep their meaning. The inductance that a port sees moves by about 5 % between 30 and 150 GHz (higher below the band, lower above), which stands for the internal inductance that skin effect removes.

## Cause

Each block used to set one series resistor for Q = 12 at 61 GHz, so the RF loss was also present at DC. T1's emitter half-winding and its feed carried 5.17 ohm in stage 1's emitter path, where a drawn TopMetal2 winding has about 0.3 ohm (design review R26). The same resistor gave a Q proportional to frequency, 29.5 at 150 GHz, where a drawn winding's Q rises more slowly (design review R32).

## DC resistance

The DC resistance is the drawn length on TopMetal2 at 11 mohm/sq. A winding half is taken as 1.67 um of conductor for each pH of its differential inductance L (1 + kh), which is 0.6 pH/um as for a one-turn loop about 100 um across. A feed is taken as 1 um for each pH, as the floor plan's routes in the design note "RF wire loads and feed inductance". The width is chosen as 8.55 um so that T1's emitter half with its feed comes to the 0.3 ohm of a drawn winding, and the other elements scale with their length. The blocks compute these values from their inductances, so a retune keeps them consistent.

| Half-winding and feed | Estimated length (um) | Before (ohm) | After (ohm) |
|---|---|---|---|
| T1 emitter, winding | 178 | 3.41 | 0.229 |
| T1 emitter, feed | 55 | 1.76 | 0.071 |
| T1 base, winding | 224 | 4.30 | 0.289 |
| T1 base, feed | 55 | 1.76 | 0.071 |
| T2 primary, winding | 559 | 10.72 | 0.720 |
| T2 primary, feed | 45 | 1.44 | 0.058 |
| T2 secondary, winding | 48 | 0.91 | 0.061 |
| T2 secondary, feed | 20 | 0.64 | 0.026 |
| Output coil, winding | 29 | 0.56 | 0.037 |
| Output coil, feed | 20 | 0.64 | 0.026 |

A multi-turn T2 primary has more inductance per micrometre than a one-turn loop, so its length and resistance are pessimistic. T1's emitter half is the only one whose DC resistance sets a bias current. The stage 1 emitter resistors are set for its 0.3 ohm.

## Q before and after

These figures come from a scratch testbench on the lumped blocks alone (ngspice, `build/qcheck/q.sp`, not committed), which drives each winding differentially with its tap grounded and the other winding open. Q and the inductance per half are read from the differential impedance. The first table leaves out the substrate capacitance (`csub=0`), so it shows each winding's own Q.

| Winding, half with feed | DC (ohm), before / after | Q at 30 GHz | Q at 47 GHz | Q at 61 GHz | Q at 100 GHz | Q at 150 GHz |
|---|---|---|---|---|---|---|
| T1 emitter | 5.170 / 0.300 | 5.90 / 14.55 | 9.25 / 12.41 | 12.00 / 12.00 | 19.67 / 13.25 | 29.51 / 16.63 |
| T1 base | 6.058 / 0.360 | 5.90 / 14.52 | 9.25 / 12.41 | 12.00 / 12.00 | 19.67 / 13.26 | 29.51 / 16.64 |
| T2 primary | 12.158 / 0.778 | 5.90 / 14.43 | 9.25 / 12.39 | 12.00 / 12.00 | 19.67 / 13.28 | 29.51 / 16.68 |
| T2 secondary | 1.552 / 0.087 | 5.90 / 14.60 | 9.25 / 12.42 | 12.00 / 12.00 | 19.67 / 13.24 | 29.51 / 16.61 |
| Output coil | 1.194 / 0.063 | 5.90 / 14.67 | 9.25 / 12.44 | 12.00 / 12.00 | 19.67 / 13.23 | 29.51 / 16.59 |

From 61 to 150 GHz Q now rises about as f to the power 0.36, near the square-root rise of skin effect, and reaches 29.3 at 300 GHz. Below the band Q is higher than before, because the winding is nearly lossless at low frequency. With the substrate capacitance in place, Q at 61 GHz is 11.68, 11.30, 8.67, 12.13 and 11.93 for the five windings in the same order, before and after alike. Above about 90 GHz the open winding's own resonance sets the figure there, so it is not a measure of loss.

## Effect on the amplifier

With the new blocks alone (no supply network), `signoff sim signoff/ditvlna.toml sparam --corner CORNER` on the extracted core gave S21 at 61 GHz of 18.22, 14.40, 16.85 and 21.19 dB at tt, ss_hot, ss_cold and ff_cold, within 0.04 dB of the signed-off figures, with the same trim codes. The lower loss below the band raised the gain at 58 GHz, so the ripple at ff_cold rose from 0.92 to 1.24 dB. The highest abs(Delta) rose from 0.939 to 0.996, at 1 GHz, because both ports reflect almost fully there once the windings are nearly lossless (design note "RF supply decoupling" has the attempts on it). K stays above 8.9.

The stage 1 emitter resistors were shortened to absorb the old 5.17 ohm, so stage 1 now runs high until they are set for 0.3 ohm a half. `signoff sim signoff/ditvlna.toml top --corner CORNER --samples 0` on the extracted core, with the supply network of the design note "RF supply decoupling" and the retune of the design note "S21 at ss_hot" in place, gave these figures:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trim code | 39 | 38 | 35 | 47 |
| Stage 1 error (%) | +1.43 | +1.41 | +1.32 | +1.65 |
| Stage 2 error (%) | +0.03 | -0.56 | -0.19 | +0.42 |
| Stage current error, worse stage (%) | 1.43 | 1.41 | 1.32 | 1.65 |
| Transient gain at 61 GHz (dB) | 18.31 | 14.50 | 16.97 | 21.26 |
| Power at the pins (mW) | 24.45 | 23.11 | 23.07 | 25.77 |

Stage 1 sits 1.2 % above its signed-off error at tt (+0.27 %), as the 4.87 ohm taken out of its 340 ohm emitter path predicts. The same runs before the retune and before the wider stage 2 paths gave the same codes, currents and power, and a transient gain 0.16 to 0.26 dB lower.
