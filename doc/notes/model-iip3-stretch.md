# Model IIP3 below the stretch aim

## Cause

The stretch row `iip3` asks for a two-tone IIP3 of at least -10 dBm on the model, with its cubic term fitted from transistor compression. The transistors compress 1 dB at -20.26 dBm at tt and -21.99 dBm at ff_cold (available power from the 100 ohm source, 61 GHz), and a cubic places IIP3 about 9.6 dB above P1dB. The model's two-tone IIP3 is therefore -10.40 dBm at tt and -12.45 dBm at ff_cold. It is -8.24 dBm at ss_hot and -9.55 dBm at ss_cold, where the gain is lower.

Which stage compresses first was not examined.

## Attempts

| Attempt | What was changed | IIP3 tt / ss_hot / ss_cold / ff_cold (dBm) | Result |
|---|---|---|---|
| 1 | c3 fitted on the transistors' input-port amplitude | -12.36 / -10.15 / -11.51 / -14.01 (from c3) | every corner misses, the model compresses early (design note "Cubic term fitted on the wrong input amplitude") |
| 2 | c3 fitted on the model's own input-port amplitude | -10.40 / -8.24 / -9.55 / -12.45 (two tones) | tt and ff_cold miss |

Attempt 2 comes from `signoff sim signoff/ditvlna.toml model --corner tt,ss_hot,ss_cold,ff_cold --out build/runs/m4 -j 4` (extracted core, other blocks from their schematics). The two tones lie at 60.9 and 61.1 GHz, 15 dB below the transistors' P1dB rounded to a whole dBm. The model's IIP3 from c3 alone agrees within 0.02 dB. No change to the amplifier was tried. The row is a stretch row and gates nothing, and it is listed in `signoff/pending`.
