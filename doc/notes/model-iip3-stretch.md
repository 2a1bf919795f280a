# Model IIP3 below the stretch aim

## Cause

The stretch row `iip3` asks for a two-tone IIP3 of at least -10 dBm on the model, with its cubic term fitted from transistor compression. The transistors compress 1 dB at -20.26 dBm at tt and -21.99 dBm at ff_cold (available power from the 100 ohm source, 61 GHz), and a cubic places IIP3 about 9.6 dB above P1dB. The model's two-tone IIP3 is therefore -10.40 dBm at tt and -12.45 dBm at ff_cold. It is -8.24 dBm at ss_hot and -9.55 dBm at ss_cold, where the gain is lower.

Both stages compress at about the same level. A scratch copy of the `model` testbench's compression deck saved the differential nodes inside the amplifier at -22, -16 and -13 dBm (the run folders of `signoff run signoff/ditvlna.toml` at tt and ff_cold, 0.6 ns of tone, fundamental over the last ten periods). From -22 to -16 dBm the gains changed as follows.

| Corner | Input pins to stage 1 collectors | Stage 2 bases to output | Input pins against the source |
|---|---|---|---|
| tt | -2.3 dB | -1.3 dB | +1.0 dB |
| ff_cold | -2.3 dB | -2.4 dB | +1.3 dB |

Stage 1 is a common-base pair at 0.5 mA a side, matched to 50 ohm a side. The differential current into the input pins is 0.41 mA at -22 dBm and 0.74 mA at -16 dBm at tt (0.42 and 0.75 mA at ff_cold), so each Q1 comes close to cutting off on one half of the cycle, its input resistance rises and the pins' voltage grows. With a match, the pins' current reaches the unit current at an available power of (2 x 100 ohm x 0.5 mA)^2 / (8 x 100 ohm), which is -19 dBm. At ff_cold, where the gain is highest, stage 2's output swing of about 0.35 V differential at -22 dBm compresses it as early. The boosted common-base input takes half the current of a plain one for its match (the architecture, Budgets), so an IIP3 above -10 dBm at every corner needs more current in stage 1 and stage 2 at the same J, that is more units, a new T1 ratio for the match and a redrawn core. That is outside this step.

## Attempts

| Attempt | What was changed | IIP3 tt / ss_hot / ss_cold / ff_cold (dBm) | Result |
|---|---|---|---|
| 1 | c3 fitted on the transistors' input-port amplitude | -12.36 / -10.15 / -11.51 / -14.01 (from c3) | every corner misses, the model compresses early (design note "Cubic term fitted on the wrong input amplitude") |
| 2 | c3 fitted on the model's own input-port amplitude | -10.40 / -8.24 / -9.55 / -12.45 (two tones) | tt and ff_cold miss |

Attempt 2 comes from `signoff sim signoff/ditvlna.toml model --corner tt,ss_hot,ss_cold,ff_cold --out build/runs/m4 -j 4` (extracted core, other blocks from their schematics). The two tones lie at 60.9 and 61.1 GHz, 15 dB below the transistors' P1dB rounded to a whole dBm. The model's IIP3 from c3 alone agrees within 0.02 dB. No change to the amplifier was tried. The row is a stretch row and gates nothing, and it is listed in `signoff/pending`.
