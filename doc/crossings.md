# Crossings

Before the corners count as closed, the shortest testbench of each block runs once at the crossings that the specification's ranges allow. `make crossings` runs `sparam`, `noise`, `dac`, `comparator` and `top` at the nine corners below through `signoff/extra/crossings.toml`, which adds them to the locked corners of the macro's configuration. CI does not run it. Every figure on this page comes from the schematic with estimated wire loads, from one run of `make crossings CROSSINGS_JOBS=8` of this tree (about 4 minutes on eight cores).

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
| S21 at 58 GHz (dB) | 21.0 | 18.5 | 15.6 | 23.3 | 20.5 | 23.3 | 20.5 | 18.6 | 15.7 |
| S21 at 61 GHz (dB) | 20.7 | 18.6 | 15.8 | 23.1 | 20.3 | 23.1 | 20.3 | 18.7 | 15.9 |
| S21 at 64 GHz (dB) | 20.7 | 18.8 | 16.0 | 23.3 | 20.5 | 23.3 | 20.5 | 18.8 | 16.1 |
| Lowest S21, 58 to 64 GHz (dB) | 20.7 | 18.5 | 15.6 | 23.1 | 20.3 | 23.1 | 20.3 | 18.6 | 15.7 |
| Ripple (dB) | 0.32 | 0.25 | 0.36 | 0.25 | 0.20 | 0.25 | 0.20 | 0.25 | 0.37 |
| Highest NF (dB) | 4.95 | 5.04 | 6.13 | 3.70 | 4.69 | 3.69 | 4.68 | 5.04 | 6.14 |
| Highest S11 (dB) | -15.8 | -14.4 | -18.2 | -11.5 | -15.0 | -11.5 | -15.0 | -14.6 | -18.5 |
| Lowest K | 11.7 | 16.6 | 22.9 | 10.8 | 15.0 | 10.7 | 14.9 | 16.5 | 22.7 |
| Highest abs(Delta) | 0.933 | 0.933 | 0.933 | 0.927 | 0.927 | 0.927 | 0.927 | 0.933 | 0.933 |
| Lowest common-mode mu | 1.40 | 1.31 | 1.40 | 1.35 | 1.44 | 1.35 | 1.44 | 1.31 | 1.40 |
| CMRR (dB) | 38.4 | 34.3 | 33.2 | 39.5 | 38.7 | 39.5 | 38.7 | 34.5 | 33.5 |
| Final code | 51 | 34 | 37 | 51 | 51 | 34 | 36 | 47 | 49 |
| Stage 1 error (%) | -0.02 | 0.08 | 0.02 | 0.10 | -0.05 | 0.37 | 0.29 | -0.07 | -0.30 |
| Stage 2 error (%) | -0.02 | 0.01 | -0.52 | 0.01 | -0.32 | 0.28 | 0.02 | -0.14 | -0.84 |
| Transient gain (dB) | 20.6 | 18.5 | 15.7 | 22.9 | 20.2 | 23.0 | 20.2 | 18.5 | 15.7 |
| Power (mW) | 23.2 | 23.2 | 23.2 | 23.2 | 23.2 | 23.2 | 23.2 | 25.7 | 25.6 |
| DAC droop (%) | 0.36 | 0.46 | 0.38 | 0.54 | 0.44 | 0.57 | 0.47 | 0.40 | 0.32 |
| VQM minus VSET (mV) | 0.62 | 0.04 | 0.23 | -0.15 | 0.37 | 0.02 | 0.73 | 0.49 | 0.16 |
| VDD minus VB (mV) | 192 | 86.3 | 156 | 87.2 | 158 | 72.1 | 144 | 217 | 287 |
| Loop phase margin (deg) | 74.6 | 81.5 | 78.1 | 86.0 | 81.9 | 87.3 | 82.7 | 77.1 | 76.1 |
| Settling (ns) | 127 | 235 | 159 | 141 | 145 | 243 | 168 | 112 | 129 |
| Comparator ramp against static (LSB) | 0.20 | 0.05 | 0.06 | 0.05 | 0.16 | 0.03 | 0.04 | 0.10 | 0.26 |

The RF figures depend on the HBT, resistor and capacitor corners and on temperature, and hardly on the MOS corner. The lowest gain and the highest noise figure come with slow HBTs when hot (`ss_fastpass_hot`, `ff_slowhbt_hot`), as at ss_hot. The lowest VB headroom, 72 mV, comes with fast HBTs at 0 C and 1.14 V, less severe than ss_cold (51.4 mV), where the HBTs are slow.

## Misses and mends

The first run of `make crossings` found the comparator out of order at the fast and hot crossings. Its preamplifier pair had just been enlarged for the offset budget, and with 6 kohm loads it left saturation at ff, 85 C and 1.14 V. At `ff_slowpass_hot` its decision never changed over the whole ramp, and at `ff_hot_low` and `ff_slowhbt_hot` the ramp threshold lay 0.72 and 0.95 LSB from the static one. The loads are now about 4.5 kohm and the StrongARM pair twice as large (design note "Comparator preamplifier headroom"), and the table above is the run after that mend.

Still missed: the ramp threshold lies 0.20, 0.16 and 0.26 LSB from the static one at `ff_hot_low`, `ff_slowpass_hot` and `ff_slowhbt_hot`, against the 0.1 LSB of `comparator_kickback`. That is at most 0.1 % of the stage current, and the self-trim still ends within 0.84 % at every crossing, but the miss stays listed in `signoff/pending` with its figure.
