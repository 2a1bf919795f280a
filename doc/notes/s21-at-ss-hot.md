# S21 at ss_hot

## Cause

The row `s21` asks at least 12 dB at 61 GHz at every corner. At a fixed stage current the slow, hot corner loses on two counts: gm falls by about 16 % between 27 C and 85 C, and hbt wcs cuts fT of one unit from 207 to 155 GHz (the `device` bench at J = 0.35 mA). Both stages lose gain together, and the larger input and collector capacitances pull every tank about 2.5 GHz low, so 61 GHz sits on the upper skirt. The macro loses about 5 dB from tt to ss_hot and gains about 4 dB from tt to ff_cold. Meeting 12 dB at ss_hot would need about 17 dB at tt, and the ff_cold response then peaks so sharply that the ripple row fails there.

## Attempts

Each attempt tuned the three lumped blocks, the interstage shunt resistor and the fixed interstage capacitor by a Nelder-Mead search over S-parameter and noise runs on the schematic, with the bias held at J by an ideal loop in a scratch testbench.

| Attempt | What was changed | S21 tt / ss_hot / ff_cold | Worst ripple | Result |
|---|---|---|---|---|
| 1 | tuned at tt alone, ten Q2 units a side | 15.4 / 10.2 / 18.9 dB | 2.3 dB (ff_cold) | ss_hot misses, ripple misses |
| 2 | tuned for the lowest S21 over four corners, ten units a side | 15.7 / 10.3 / 19.8 dB | 1.8 dB | ss_hot misses, ripple misses |
| 3 | the same with fifteen Q2 units a side (10.5 mA) | 15.0 / 9.7 / 19.4 dB | 1.5 dB | no better, dropped |
| 4 | four corners with ripple held under 1.3 dB, ten units a side | 14.5 / 9.3 / 18.8 dB | 1.4 dB | ripple and noise met, ss_hot misses |

Attempt 4 met every RF row but `s21` at ss_hot. On the whole macro (`signoff run`, schematic) its figures were 14.56, 9.43, 12.47 and 18.62 dB at tt, ss_hot, ss_cold and ff_cold.

## Fix

Every unit now runs at J = 0.5 mA, the higher density that the design review allowed for gain, with D kept at 170 mV by a 340 ohm unit resistor. The bias blocks were resized for it (see the design notes on the regulator at half a milliamp and on VB headroom at full code), and the lumped blocks were tuned again over the four corners, first with the ripple held under 1.2 dB and then under 1.38 dB.

| Attempt | What was changed | S21 tt / ss_hot / ff_cold | Worst ripple | Result |
|---|---|---|---|---|
| 5 | J = 0.5 mA, ripple held under 1.2 dB | 16.6 / 11.6 / 20.8 dB | 1.2 dB | ss_hot misses by 0.4 dB |
| 6 | J = 0.5 mA, ripple held under 1.38 dB | 17.6 / 12.5 / 21.7 dB | 1.37 dB | every RF row met |

On the whole macro the committed values give 17.66, 12.69, 15.56 and 21.51 dB at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/ditvlna.toml sparam` at each corner, schematic). The price is power, 24.4 mW at tt against 17 mW before, well inside the specification's 40 mW.

## Passband below the band and wire loads too small

The committed values of attempt 6 peaked at 57.5 GHz at ss_hot (13.19, 12.68 and 11.86 dB at 58, 61 and 64 GHz), so the 64 GHz end already sat under 12 dB. They were tuned with 3 to 6 fF of wire load on C1, B2 and C2, none on B1 and E1 inside the core, and no route inductance. The floor plan in the design note on RF wire loads gives 22 fF on each B2 and C2 net, 8 fF on C1, 5 fF on B1 and 7 fF on E1, and 20 to 55 pH of route and feed inductance in series with every winding. With those loads and the attempt 6 blocks, S21 at ss_hot fell to 9.73, 8.36 and 7.10 dB at 58, 61 and 64 GHz, and the Rollett K fell below zero near 92 to 98 GHz at tt, ss_cold and ff_cold (schematic, `signoff sim signoff/ditvlna.toml sparam noise --corner tt,ss_hot,ss_cold,ff_cold` on a scratch copy of the tree with the attempt 6 block values). Most of the loss came from the inductance in Q2's base feed, which resonates with Q2's input capacitance below the band.

The lumped blocks were then tuned again with the floor-plan loads in place, by a Nelder-Mead search over `sparam` and `noise` runs at the four corners with the trim code fixed at each corner's bench value. A first pass maximised the lowest S21 from 58 to 64 GHz over the corners, with ripple, S11, K, abs(Delta), common-mode mu and CMRR as penalties and both couplings held at 0.8 or below. A second pass, started from the first, minimised the worst noise figure while keeping S21 over 14 dB across the band, ripple under 1.1 dB and S11 under -12 dB.

| Attempt | What was changed | S21 tt / ss_hot / ff_cold | Worst ripple | Result |
|---|---|---|---|---|
| 7 | floor-plan wire loads and feeds, blocks retuned: T2 loosely coupled (k = 0.39) with a larger primary, a smaller output coil, an 877 ohm interstage shunt and a 6.6 fF fixed interstage capacitor | 20.1 / 15.9 / 23.6 dB | 0.46 dB (ff_cold) | every RF aim met |

The loose T2 coupling turns the interstage into a pair of coupled tanks, so the gain is flat over about 53 to 70 GHz at ss_hot and the corners no longer pull the band edge under the limit. T1's coupling rose to 0.797 with shorter windings, which lowered the noise figure.

These figures come from the schematic, from `signoff sim signoff/ditvlna.toml sparam noise --corner tt,ss_hot,ss_cold,ff_cold`:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trim code | 33 | 41 | 36 | 27 |
| S21 at 58 / 61 / 64 GHz (dB) | 20.07 / 20.06 / 20.25 | 15.66 / 15.88 / 16.04 | 18.43 / 18.60 / 18.81 | 23.94 / 23.62 / 23.48 |
| Lowest S21, 58 to 64 GHz (dB) | 20.04 | 15.66 | 18.43 | 23.48 |
| Ripple (dB) | 0.21 | 0.37 | 0.37 | 0.46 |
| NF (dB) | 4.66 | 5.92 | 4.84 | 3.93 |
| S11 (dB) | -14.1 | -17.5 | -14.0 | -12.0 |
| K, lowest | 14.4 | 27.0 | 20.1 | 8.2 |
| abs(Delta), highest | 0.930 | 0.926 | 0.927 | 0.933 |
| Common-mode mu, lowest | 1.38 | 1.51 | 1.39 | 1.29 |
| CMRR at 61 GHz (dB) | 36.7 | 34.2 | 34.8 | 39.7 |

The noise figure at ss_hot stays above the 5 dB aim of the architecture's Budgets, though inside the specification's 7 dB.

In the scratch testbench of the search (trim code fixed at each corner's bench value), 10 pH more in each Q2 feed (30 pH) lowered S21 at ss_hot by 0.4 dB and common-mode mu at ff_cold to 1.14, and 30 fF in place of 22 fF on B2 and C2 lowered it by 0.4 dB. The drawn core must keep its Q2 routes near the floor plan, and the blocks are to be tuned again on the extraction.

## Retune on the extracted core

### Cause

The drawn core carries more capacitance than the floor plan gave it, and it places some of it where the estimates had none. Its extraction puts about 49 fF on each B2 and C2 net (8 to 9 fF of it between the two phases), 52 fF on ET1 and about 95 fF from the stage 2 emitter node TAP2 to VSS, which is the wiring of the resistor array. With the blocks of attempt 7 the gain peaked at 69 to 74 GHz, and two stability rows failed at ff_cold. These figures come from the extracted core, from `signoff sim signoff/ditvlna.toml sparam noise --corner tt,ss_hot,ss_cold,ff_cold` at the four corners:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 61 GHz (dB) | 16.30 | 12.54 | 15.03 | 19.16 |
| Lowest S21, 58 to 64 GHz (dB) | 16.19 | 12.37 | 14.83 | 19.14 |
| Ripple (dB) | 0.53 | 0.54 | 0.67 | 0.32 |
| S11 (dB) | -11.0 | -13.3 | -10.9 | -9.83 |
| K, lowest (at GHz) | 5.47 (73) | 24.9 | 13.1 | 0.35 (74.5) |
| Common-mode mu, lowest (at GHz) | 0.79 (73) | 1.14 (75) | 0.95 (72) | 0.19 (73) |
| NF (dB) | 4.67 | 6.08 | 4.93 | 3.79 |

TAP2's capacitance shorts stage 2's common-mode degeneration near 73 GHz. For common mode the cross-coupled neutralisation units act as extra collector-base capacitance instead of cancelling it, and T2's secondary tap is held at AC ground by its 2 pF bypass, so nothing damps stage 2's common-mode loop there.

### Attempts

Each attempt ran a scratch copy of the `sparam` and `noise` decks on the extracted core, with the trim code fixed at each corner's bench value (39, 38, 35, 46). Every figure in this table is from the extracted core.

| Attempt | What was changed | Figures | Result |
|---|---|---|---|
| 8a | a resistor of 11, 22 or 39 ohm in series with T2's secondary-tap bypass | common-mode mu at ff_cold 1.31 in each case, lowest at 1 GHz, where it describes the DC blocks, and K at ff_cold still 0.39 | common mode fixed, kept at 15 ohm |
| 8b | 22 ohm in series with T1's base-tap bypass | common-mode mu at ff_cold 0.42 | dropped |
| 8c | 5.0 ohm instead of 3.4 ohm from the output-coil tap to VCC2 | common-mode mu at ff_cold 0.51, 16 mV more drop | dropped |
| 8d | 0.6 pF from T2's primary tap or the output-coil tap to VSS, with or without a series resistor | common-mode mu at ff_cold -0.35 to 0.08 | dropped |
| 8e | T2's primary halves 20 % larger | K at ff_cold 4.72, but ripple 1.60 dB and S11 -7.94 dB there | shows the direction for the search |
| 9 | with the 15 ohm resistor in place, a Nelder-Mead search (160 runs at the four corners) over T1's windings and coupling, T2's windings and coupling, the output coil, the interstage shunt and the fixed interstage capacitor, which maximised the lowest S21 at ss_hot with K under 2, mu under 1.25, abs(Delta) over 0.95, S11 over -11.5 dB, S21 under 13 dB at ss_hot, ripple over 1.1 dB and NF over 5.8 dB as penalties | S21 at 61 GHz 18.03, 14.17 and 20.99 dB at tt, ss_hot and ff_cold, ripple 1.06 dB and K 5.73 at ff_cold, NF 5.94 dB at ss_hot | every row met, but the gain fell by 0.56 dB across the band at ss_hot |
| 10 | the search restarted from attempt 9 (125 runs), with a penalty on the difference between S21 at 58 and 64 GHz at ss_hot beyond 0.15 dB | see the table below | every row met with margin, committed |

Attempt 10 lowered T1's emitter winding from 89.5 to 82.2 pH and its base winding from 112.7 to 103.6 pH at a coupling of 0.796, enlarged T2's primary from 244.2 to 258.2 pH and shrank its secondary from 30.3 to 22.0 pH at a coupling of 0.446, shrank the output coil from 16.43 to 13.38 pH, raised the interstage shunt from 877 ohm to 1.33 kohm and the fixed interstage capacitor from 6.6 to 7.3 fF. The 15 ohm resistor (`xrdst2`) sits between T2's secondary tap and its bypass, so it carries no DC current and VB, the taps and the trim codes are unchanged.

### Fix

These figures come from the extracted core, from `signoff sim signoff/ditvlna.toml sparam noise --corner tt,ss_hot,ss_cold,ff_cold` with the committed values:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trim code | 39 | 38 | 35 | 46 |
| S21 at 58 / 61 / 64 GHz (dB) | 18.52 / 18.18 / 18.24 | 14.47 / 14.36 / 14.41 | 16.97 / 16.82 / 16.94 | 21.93 / 21.15 / 21.03 |
| Lowest S21, 58 to 64 GHz (dB) | 18.16 | 14.36 | 16.82 | 21.01 |
| Ripple (dB) | 0.36 | 0.11 | 0.15 | 0.92 |
| NF (dB) | 4.54 | 5.88 | 4.81 | 3.68 |
| S11 (dB) | -13.3 | -16.6 | -13.4 | -11.5 |
| K, lowest | 21.4 | 46.3 | 33.6 | 5.07 |
| abs(Delta), highest | 0.936 | 0.932 | 0.932 | 0.939 |
| Common-mode mu, lowest | 1.38 | 1.51 | 1.39 | 1.31 |
| CMRR at 61 GHz (dB) | 44.3 | 44.5 | 43.9 | 43.4 |

Common-mode mu is now lowest at 1 to 1.5 GHz, behind the DC blocks. Above 20 GHz it is at least 1.34 (ff_cold). At ss_hot the gain stays within 1.5 dB of its 61 GHz value from 48 to 74 GHz, with a broad maximum of 15.4 dB near 52 GHz, so the band sits on a flat part of the response. The noise figure at ss_hot meets the 6 dB aim of this retune but stays above the 5 dB aim of the architecture's Budgets.

In the scratch testbench (extracted core, trim codes fixed), the committed blocks without `xrdst2` give a common-mode mu of 0.84 at 75 GHz at ff_cold, so the resistor and not the retune carries the common-mode margin. With TAP2's capacitance to VSS and to the replica emitter cut to 0.3 of the extracted values, as a redrawn resistor array might give, CMRR rises by up to 1.7 dB and no other figure moves by more than 0.01. With 3 fF more at each end of T1's windings, S11 at ff_cold rises to -10.7 dB, and with 3 fF more at each end of T2's windings the ripple stays at most 0.50 dB and K at ff_cold rises to 11.9.

On the extracted core at tt, `signoff sim signoff/ditvlna.toml dac --corner tt` gives the same figures before and after the retune (a phase margin of 80.3 degrees, 0.67 mV of VB error, 165.7 mV of headroom and 134 ns of settling), and `signoff sim signoff/core.toml core --corner tt` gives -40.1 dB of Q2 reverse isolation. `signoff sim signoff/ditvlna.toml top --corner tt --samples 0` trims to code 39 with a stage current error of 0.27 % (stage 1, whose T1 winding resistance counts in its degeneration), draws 24.5 mW and gives 18.04 dB of transient gain at 61 GHz. `top` was run at tt alone, and not before the retune.

## Retune after the drawn DC resistance and the stage 2 current-density paths

### Cause

Two later changes moved the band. The lumped blocks now carry the DC resistance of the drawn windings and an RF loss that grows with frequency (design note "Lumped windings' DC resistance"), so they lose less below the band and the gain at 58 GHz rose. The wider stage 2 DC paths (design note "Core current density") added capacitance at C2 and B2, which tilted the band further down. With both in place and the supply network of the design note "RF supply decoupling", these figures came from the extracted core, from `signoff sim signoff/ditvlna.toml sparam --corner CORNER` and `noise` at each corner:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 at 58 / 61 / 64 GHz (dB) | 18.79 / 18.21 / 17.99 | 14.75 / 14.38 / 14.13 | 17.23 / 16.83 / 16.65 | 22.16 / 21.20 / 20.82 |
| Ripple (dB) | 0.80 | 0.63 | 0.58 | 1.34 |
| NF (dB) | 4.48 | 5.90 | 4.78 | 3.63 |
| S11 (dB) | -13.2 | -16.7 | -13.4 | -11.4 |
| K, lowest | 20.0 | 43.1 | 26.4 | 9.02 |

Every row held, but the ripple at ff_cold sat 0.06 dB under the architecture's 1.4 dB aim.

### Attempts

Each attempt ran a scratch copy of the `sparam` and `noise` decks on the extracted core at the four corners, with the trim search of the decks.

| Attempt | What was changed | S21 at 61 GHz tt / ss_hot / ff_cold | Worst ripple | Result |
|---|---|---|---|---|
| 11 | T2's primary halves from 258.2 to 268.5 pH | 18.44 / 14.66 / 21.35 dB | 1.12 dB (ff_cold) | every aim but S11 and NF met as before, committed |
| 12 | a Nelder-Mead search (60 runs at the four corners) over T2's windings and coupling, the output coil, the interstage shunt and the fixed interstage capacitor, which maximised the lowest S21 at ss_hot with ripple over 1.2 dB, S11 over -11 dB, K under 2, mu under 1.25 and NF over 6 dB as penalties | 19.31 / 15.55 / 22.14 dB (primary 288.5 pH, secondary 20.5 pH, k 0.427, output coil 12.59 pH) | 1.09 dB (ff_cold) | 0.9 dB more at ss_hot, but K at ff_cold 5.0, S11 -11.0 dB and a larger departure from the estimated windings, not taken |

In the search one point (primary 282.4 pH) stopped the `noise` deck's trim search at ss_hot with an operating point that did not converge, while its `sparam` deck converged. The committed values converged in every run below.

### Fix

These figures come from the extracted core, from `signoff sim signoff/ditvlna.toml sparam --corner CORNER` and `noise` at each corner (run folders `build/runs/m2_sp_CORNER` and `m2_nz_CORNER`):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trim code | 39 | 38 | 35 | 46 |
| S21 at 58 / 61 / 64 GHz (dB) | 18.93 / 18.44 / 18.30 | 14.98 / 14.66 / 14.44 | 17.43 / 17.10 / 16.97 | 22.19 / 21.35 / 21.08 |
| Lowest S21, 58 to 64 GHz (dB) | 18.30 | 14.44 | 16.97 | 21.08 |
| Ripple (dB) | 0.63 | 0.54 | 0.46 | 1.12 |
| NF (dB) | 4.46 | 5.92 | 4.81 | 3.60 |
| S11 (dB) | -13.1 | -16.5 | -13.2 | -11.2 |
| K, lowest | 17.6 | 38.6 | 23.4 | 7.86 |
| abs(Delta), highest | 0.996 | 0.996 | 0.996 | 0.996 |
| Common-mode mu, lowest | 1.35 | 1.40 | 1.36 | 1.28 |
| CMRR at 61 GHz (dB) | 43.3 | 41.9 | 42.4 | 44.0 |

The highest abs(Delta) sits at 1 GHz, where both ports reflect almost fully (design note "RF supply decoupling"). The noise figure at ss_hot and S11 at ff_cold stay outside the architecture's aims of 5 dB and -12 dB, as before. The planted faults are still caught on these values: T1 wound with positive coupling gives S11 of -3.1 to -3.8 dB at every corner, and T2's primary halves coupled with the wrong sign give a lowest S21 of 8.84 dB at ss_hot and 11.38 dB at ss_cold (`signoff sim signoff/ditvlna.toml sparam --corner CORNER` on a scratch copy of the tree with each patch applied).
