# Crossings

Before the corners count as closed, the shortest testbench of each block runs once at the crossings that the specification's ranges allow. `make crossings` runs `sparam`, `noise`, `dac`, `comparator` and `top` at the nine corners below through `signoff/extra/crossings.toml`, which adds them to the locked corners of the macro's configuration. CI does not run it. Every figure in the table comes from the extracted core (the other blocks from their schematics), from one run of `make crossings` of this tree on eight cores, which took about 6 minutes. The run before the core was drawn, on the schematic with estimated wire loads, gave the misses and mends described below.

| Corner | MOS | Supply | Temperature | Resistors | Capacitors | HBTs | Crossing |
|---|---|---|---|---|---|---|---|
| `ff_hot_low` | ff | 1.14 V | 85 C | bcs | bcs | bcs | fast and hot at low supply |
| `ss_fastpass_cold` | ss | 1.14 V | 0 C | bcs | bcs | wcs | slow transistors, fast passives |
| `ss_fastpass_hot` | ss | 1.14 V | 85 C | bcs | bcs | wcs | slow transistors, fast passives |
| `ff_slowpass_cold` | ff | 1.14 V | 0 C | wcs | wcs | bcs | fast transistors, slow passives |
| `ff_slowpass_hot` | ff | 1.14 V | 85 C | wcs | wcs | bcs | fast transistors, slow passives |
| `ss_fasthbt_cold` | ss | 1.14 V | 0 C | wcs | wcs | bcs | slow MOS, fast HBTs |
| `ss_fasthbt_hot` | ss | 1.14 V | 85 C | wcs | wcs | bcs | slow MOS, fast HBTs |
| `ff_slowhbt_cold` | ff | 1.26 V | 0 C | bcs | bcs | wcs | fast MOS, slow HBTs |
| `ff_slowhbt_hot` | ff | 1.26 V | 85 C | bcs | bcs | wcs | fast MOS, slow HBTs |

Slow and cold at low supply is the locked corner ss_cold, which CI runs.

## Results

Every row of the macro is met at every crossing except the comparator's threshold row, which the design review asks at tt and ss_cold only and which misses at the three fast and hot crossings (see below).

| Figure | `ff_hot_low` | `ss_fastpass_cold` | `ss_fastpass_hot` | `ff_slowpass_cold` | `ff_slowpass_hot` | `ss_fasthbt_cold` | `ss_fasthbt_hot` | `ff_slowhbt_cold` | `ff_slowhbt_hot` |
|---|---|---|---|---|---|---|---|---|---|
| S21 at 58 GHz (dB) | 19.3 | 17.2 | 14.7 | 21.5 | 19.0 | 21.6 | 19.0 | 17.2 | 14.7 |
| S21 at 61 GHz (dB) | 18.6 | 17.0 | 14.5 | 20.9 | 18.4 | 20.9 | 18.4 | 17.0 | 14.6 |
| S21 at 64 GHz (dB) | 18.5 | 17.0 | 14.5 | 20.9 | 18.3 | 20.9 | 18.4 | 17.1 | 14.6 |
| Lowest S21, 58 to 64 GHz (dB) | 18.5 | 17.0 | 14.5 | 20.8 | 18.3 | 20.8 | 18.3 | 17.0 | 14.6 |
| Ripple (dB) | 0.81 | 0.20 | 0.16 | 0.73 | 0.69 | 0.73 | 0.68 | 0.22 | 0.18 |
| Highest NF (dB) | 4.66 | 4.83 | 5.90 | 3.65 | 4.64 | 3.65 | 4.63 | 4.83 | 5.89 |
| Highest S11 (dB) | -15.0 | -13.3 | -16.7 | -11.3 | -14.7 | -11.2 | -14.7 | -13.5 | -17.0 |
| Lowest K | 13.6 | 32.9 | 46.4 | 4.8 | 12.2 | 4.8 | 12.1 | 33.3 | 48.5 |
| Highest abs(Delta) | 0.939 | 0.939 | 0.939 | 0.933 | 0.932 | 0.933 | 0.932 | 0.939 | 0.939 |
| Lowest common-mode mu | 1.39 | 1.31 | 1.39 | 1.39 | 1.51 | 1.39 | 1.51 | 1.31 | 1.39 |
| CMRR (dB) | 43.2 | 39.2 | 39.7 | 44.5 | 45.0 | 44.5 | 45.0 | 39.4 | 39.9 |
| Final code | 51 | 34 | 37 | 51 | 51 | 34 | 36 | 47 | 49 |
| Stage 1 error (%) | 0.05 | 0.16 | 0.10 | 0.17 | 0.02 | 0.44 | 0.36 | 0.01 | -0.22 |
| Stage 2 error (%) | -0.02 | 0.01 | -0.51 | 0.01 | -0.32 | 0.28 | 0.02 | -0.14 | -0.83 |
| Transient gain (dB) | 18.5 | 16.8 | 14.4 | 20.8 | 18.3 | 20.8 | 18.3 | 16.9 | 14.4 |
| Power (mW) | 23.2 | 23.2 | 23.2 | 23.2 | 23.2 | 23.2 | 23.2 | 25.7 | 25.6 |
| DAC droop (%) | 0.36 | 0.46 | 0.38 | 0.54 | 0.44 | 0.57 | 0.47 | 0.40 | 0.32 |
| VQM minus VSET (mV) | 0.62 | 0.04 | 0.23 | -0.15 | 0.37 | 0.02 | 0.73 | 0.49 | 0.16 |
| VDD minus VB (mV) | 192 | 86.3 | 156 | 87.2 | 158 | 72.1 | 144 | 217 | 287 |
| Loop phase margin (deg) | 74.5 | 81.4 | 78.0 | 85.9 | 81.8 | 87.2 | 82.6 | 77.0 | 75.9 |
| Settling (ns) | 131 | 253 | 167 | 144 | 149 | 261 | 175 | 116 | 133 |
| Comparator ramp against static (LSB) | 0.20 | 0.05 | 0.06 | 0.05 | 0.16 | 0.03 | 0.04 | 0.10 | 0.26 |

The RF figures depend on the HBT, resistor and capacitor corners and on temperature, and hardly on the MOS corner. The lowest gain and the highest noise figure come with slow HBTs when hot (`ss_fastpass_hot`, `ff_slowhbt_hot`), as at ss_hot. The lowest VB headroom, 72 mV, comes with fast HBTs at 0 C and 1.14 V, less severe than ss_cold (51.4 mV), where the HBTs are slow.

## Misses and mends

The first run of `make crossings` found the comparator out of order at the fast and hot crossings. Its preamplifier pair had just been enlarged for the offset budget, and with 6 kohm loads it left saturation at ff, 85 C and 1.14 V. At `ff_slowpass_hot` its decision never changed over the whole ramp, and at `ff_hot_low` and `ff_slowhbt_hot` the ramp threshold lay 0.72 and 0.95 LSB from the static one. The loads are now about 4.5 kohm and the StrongARM pair twice as large (design note "Comparator preamplifier headroom"), and the table above comes from a run after that mend, on the extracted core.

Still missed: the ramp threshold lies 0.20, 0.16 and 0.26 LSB from the static one at `ff_hot_low`, `ff_slowpass_hot` and `ff_slowhbt_hot`, against the 0.1 LSB of `comparator_kickback`. That is at most 0.1 % of the stage current, and the self-trim still ends within 0.84 % at every crossing, but the miss stays listed in `signoff/pending` with its figure.
