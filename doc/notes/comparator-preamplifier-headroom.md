# Comparator preamplifier headroom

## Cause

The preamplifier pair was made four times larger (320/1.5 um) to bring the comparator offset to its budget, with the 6 kohm loads kept. The wide pair runs in weak inversion, so its gate-source voltage is small, and at ff, 85 C and 1.14 V its common source PTAIL sat only about 40 mV below PA and PB. The pair then worked in triode and the preamplifier's gain fell to about 1.

The crossings run found it (`make crossings`, schematic). The comparator testbench's ramp threshold was 0.72 LSB off the static one at ff_hot_low and 0.95 LSB at ff_slowhbt_hot, and at ff_slowpass_hot the decision never changed over the whole ramp. With the replica current held 19 uA above the threshold, PA and PB differed by only 0.8 mV and the StrongARM still decided the other way. `top` still trimmed within 0.52 % at every crossing, because most decisions of the search have a large overdrive, but the last bits rest on the comparator.

## Fix

In weak inversion the preamplifier's gain is about the drop across its load divided by n VT, and that drop is limited by the headroom left between the sense nodes (150 mV under VDD) and PTAIL. The loads are now about 4.5 kohm (2 x 33 um rppd), which leaves the pair saturated at every crossing, and the StrongARM input pair is doubled to 64/1 um to win back the offset that the lower gain costs.

| Attempt | Preamplifier load | StrongARM pair | Ramp against static, ff_slowpass_hot / ff_hot_low / ff_slowhbt_hot | tt / ss_cold | Offset sigma |
|---|---|---|---|---|---|
| 6 kohm (before) | 2 x 44 um | 32/1 um | no decision / 0.72 / 0.95 LSB | 0.070 / 0.030 LSB | 0.46 mV |
| pair 160/3 um | 2 x 44 um | 32/1 um | 0.75 / 0.67 / 0.88 LSB | 0.100 / 0.040 LSB | not run |
| 4.5 kohm | 2 x 33 um | 32/1 um | 0.13 / 0.17 / 0.22 LSB | 0.060 / 0.030 LSB | 0.61 mV |
| 3.7 kohm | 2 x 27 um | 32/1 um | 0.08 / 0.14 / 0.17 LSB | 0.070 / 0.040 LSB | 0.79 mV |
| 4.5 kohm, kept | 2 x 33 um | 64/1 um | 0.16 / 0.20 / 0.26 LSB | 0.060 / 0.030 LSB | 0.52 mV |

The thresholds come from the `comparator` testbench at each corner on a scratch copy of the tree (`signoff sim signoff/extra/crossings.toml comparator --corner ...`, schematic). The offset sigma comes from a scratch testbench that drives the comparator from ideal sense voltages 150 mV under VDD with a ±3 mV ramp over 6 us, over 30 fixed-seed mismatch samples at tt. An offset of 0.52 mV is 0.35 % of the stage current, the budget of the architecture. The `comparator_kickback` row (tt and ss_cold) gives 0.060 and 0.030 LSB, and at ff_cold, where it does not apply, 0.099 LSB (`signoff sim signoff/ditvlna.toml comparator --corner tt,ss_hot,ss_cold,ff_cold`, schematic).
