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
