# Cubic term fitted on the wrong input amplitude

## Cause

The model's cubic term c3 was first fitted with the describing function of y = x - c3 x^3, whose fundamental gain is 1 - 3/4 c3 A^2, taking A as the transistors' own differential input-port amplitude and the gain as their output over that amplitude. Under drive the transistors' input impedance rises, so their input-port amplitude grows faster than the source's, and that port gain compresses faster than the transducer gain. At tt and -19 dBm the port gain had fallen by 2.05 dB and the transducer gain by 1.28 dB. The model's input resistance is fixed, so its c3 came out too large and the model compressed about 1.8 dB early.

| Corner | P1dB, transistors (dBm) | c3 on the transistors' port amplitude (1/V^2) | P1dB of that model (dBm) |
|---|---|---|---|
| tt | -20.26 | 168.2 | -22.00 |
| ss_hot | -18.04 | 85.8 | -19.79 |
| ss_cold | -19.37 | 136.5 | -21.15 |
| ff_cold | -21.99 | 284.3 | -23.65 |

## Fix

A is now the model's own input-port amplitude at each source level, the source EMF times rin / (rin + 100 ohm), and the gain is the transistors' transducer gain. The model then compresses against available power as the transistors do, and its P1dB from the cubic lies within 0.23 dB of theirs.

| Corner | c3 (1/V^2) | P1dB of the model (dBm) | IIP3 from c3 (dBm) |
|---|---|---|---|
| tt | 107.0 | -20.03 | -10.40 |
| ss_hot | 55.1 | -17.86 | -8.23 |
| ss_cold | 86.6 | -19.17 | -9.54 |
| ff_cold | 197.8 | -22.07 | -12.44 |

Both tables come from the compression runs of `signoff sim signoff/ditvlna.toml model --corner tt,ss_hot,ss_cold,ff_cold --out build/runs/m4 -j 4` (extracted core, other blocks from their schematics). Only levels within 1 dB of the gain at -40 dBm enter the fit, from -40 to -22 dBm at three corners and to -19 dBm at ss_hot.
