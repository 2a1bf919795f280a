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
