# Resonator fit of the behavioural model

## Cause

The model's resonator was first fitted by least squares on |Sdd21| in dB over 58 to 64 GHz, with f0, Q and the peak gain free. The transistors' response is flat there (0.36 dB of ripple at tt), so the fit could trade Q against f0 without changing the residual. At tt it ended on the lower bound of Q, 0.05, with f0 at 158.9 GHz (`signoff sim signoff/ditvlna.toml model --corner tt --out build/runs/model_tt -j 1`, extracted core, other blocks from their schematics). S21 at 61 GHz still agreed within 0.07 dB, but the model's gain was flat from DC upwards.

A second fit took the same least squares over the 3 dB passband of the transistors. It gave f0 of 64.8 GHz and Q of 0.82 at tt, but at ff_cold, where the passband has a hump at either end, it ended on f0 of 468 GHz and Q of 0.059 (`signoff sim signoff/ditvlna.toml model --corner tt,ss_hot,ss_cold,ff_cold --out build/runs/m4 -j 4`). The amplifier is a chain of three tanks with steep skirts, which a single parallel resonator cannot follow in shape.

## Fix

f0 and Q now come from the 3 dB edges of the transistors' |Sdd21| after the model's own port and load factors are divided out. The reference level is the highest point from 58 to 64 GHz, and each edge is interpolated between sweep points. For one resonator f0 = sqrt(fL fH) and Q = f0 / (fH - fL) hold exactly, so the model keeps the transistors' 3 dB bandwidth. The peak gain is then set by least squares on |Sdd21| in dB over 58 to 64 GHz with f0 and Q held. The fit refuses a response that does not fall 3 dB inside the sweep.

| Corner | f0 (GHz) | Q | 3 dB edges (GHz) | RMS error 58 to 64 GHz (dB) | s21_error_db |
|---|---|---|---|---|---|
| tt | 61.66 | 2.09 | 48.6, 78.2 | 0.13 | 0.137 |
| ss_hot | 60.28 | 2.16 | 47.9, 75.8 | 0.15 | 0.098 |
| ss_cold | 60.55 | 2.12 | 47.9, 76.5 | 0.15 | 0.114 |
| ff_cold | 63.00 | 2.08 | 49.7, 79.9 | 0.35 | 0.180 |

The figures come from the second run of the same command. Outside 58 to 64 GHz the model departs from the transistors, because a single resonator falls far more slowly than the three tanks. At tt the transistors give 0.0 dB at 40 GHz, 18.5 dB at 50 GHz, 19.2 dB at 70 GHz and 12.0 dB at 80 GHz, the model 12.8, 16.3, 16.8 and 13.9 dB (`make spectrum`, from the model's parameters of `make linearity` at tt).
