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

The committed values are those of attempt 4, which meets every RF row but `s21` at ss_hot. On the whole macro (`signoff run`, schematic) the figures are 14.56, 9.43, 12.47 and 18.62 dB at tt, ss_hot, ss_cold and ff_cold.

## What is left to try

A higher unit density (J of 0.5 mA, which the design review allowed for gain) raises fT at ss_hot by about 25 %, but it changes D, the replica and the reference copy, so it needs the bias blocks resized and the trim budget reworked. A gain that tracks temperature would need a bias that is not a fixed copy of IREF, which the stage-current rows forbid.
