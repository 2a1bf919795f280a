# DAC in wide fingers

The extraction writes every finger of a multi-finger MOS as its own device, and the simulation time of `top` grows with the device count. The DAC of the first cut held 567 fingers of 1u/2u, and with them split one `top` run at tt did not finish in 10 minutes. The drawn core must therefore hold at most about 150 MOS fingers.

The DAC is now sized as follows, in the schematic that the layout will follow. Every cell still mirrors the PG diode of the reference block (108 fingers of 1u/2u) at L = 2 um.

| Cell | Fingers | Finger width | Share of nominal |
|---|---|---|---|
| fixed part | 42 | 12 um | 0.871 |
| bit 5 to bit 0 | 32, 16, 8, 4, 2, 1 | 2.1 um | 1 LSB a finger, 0.40 % |
| half-LSB cell | 1 | 0.98 um | 0.5 LSB |
| gate switches | 35 | minimum | |

The core then holds 141 MOS fingers: 106 in the DAC cells and 35 in the gate switches and their inverters.

## Cause

A wide finger carries less current per micrometre than the 1 um fingers of the PG diode, and the ratio moves with the corner. A scratch deck that mirrors the 108-finger diode at 50 uA into test fingers with about 1 V across them gave these currents per micrometre, relative to the diode's own:

| Finger width | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 2.1 um | 0.949 | 0.961 | 0.963 | 0.925 |
| 12 um | 0.865 | 0.886 | 0.892 | 0.823 |
| 20 um | 0.743 | 0.756 | 0.777 | 0.700 |

The first attempt put the fixed part in 22 fingers of 20 um. Above about 14 um the model's current per micrometre falls steeply (0.11 at 40 um at tt), so that region is not trusted and every finger stays at 12 um or less.

The second attempt kept 2 um binary fingers with a fixed part of 10 um fingers. One 2 um finger carries about 6 % less than two 1 um fingers, so the LSB shrank. Extrapolated from runs with 44 and 47 fixed fingers, a fixed part large enough for 170 mV at mid-scale at tt would have left the top of the range near 1.114, below the 1.12 that the architecture asks for (Budgets, DAC). The binary fingers are 2.1 um wide for that reason.

Because the wide fingers gain more current than the diode at ss, mid-scale VSET at ss_cold is now 1.116 times the value at tt, against 1.087 with 1 um fingers. Sizing the fixed part for 170 mV at tt would have put VSET at full code at ss_cold near 212 mV instead of 207.5 mV, and VB less than 50 mV below VDD. The fixed part is therefore sized so that VSET at full code at ss_cold stays where it was, and mid-scale at tt is 2.6 % below D. The trim takes up the difference. The final codes moved as follows (`signoff sim signoff/ditvlna.toml top --corner CORNER --samples 0`, schematic, and `--samples 10` at tt):

| Corner | Code, 1 um fingers | Code, wide fingers | Stage current error, wide fingers |
|---|---|---|---|
| tt | 33 | 40 | 0.53 % |
| ss_hot | 41 | 39 | 0.54 % |
| ss_cold | 36 | 36 | 0.58 % |
| ff_cold | 27 | 47 | 0.79 % |
| tt, ten mismatch samples | 27 to 41 | 35 to 48 | 0.47 to 3.95 % |

The codes with 1 um fingers are those of the first cut, and over mismatch those of the trim search in the note on VB headroom at full code. With wide fingers the lowest code is 35 and the highest 48, so the search stays at least 15 codes from either end.

## Range

VSET at codes 0, 32 and 63 with the half-LSB cell on, from a scratch copy of the `dac` testbench with the committed netlists (schematic):

| Corner | VSET at mid-scale | Code 0 | Code 63 | LSB | VSET at full code |
|---|---|---|---|---|---|
| tt | 165.5 mV | 0.873 | 1.123 | 0.40 % | 185.9 mV |
| ss_hot | 184.9 mV | 0.875 | 1.121 | 0.39 % | 207.3 mV |
| ss_cold | 184.7 mV | 0.875 | 1.121 | 0.39 % | 207.1 mV |
| ff_cold | 144.7 mV | 0.871 | 1.125 | 0.40 % | 162.8 mV |

The top of the range is lowest at ss_hot, 0.0011 above 1.12. If you change a finger width or count, check the range at every corner again, because a finger of a different width moves the ratio of the fixed part to the binary cells by corner.

## Run time with every finger split

Before the core is drawn, `top` was timed on a scratch copy of the project whose `ip/core.sp` had every finger split into its own single-finger device (141 devices), against the same tree unsplit. Both ran at tt at the same time, each on one ngspice process, from the root of their tree, while other work shared the machine (load average about 4.5 on 8 cores):

```
signoff sim signoff/ditvlna.toml top --corner tt --samples 0 --out build/runs/NAME -j 1
```

| Netlist | Wall time | Final code | Stage current error |
|---|---|---|---|
| unsplit | 113.5 s | 40 | 0.526 % |
| every finger split | 162.3 s | 40 | 0.526 % |

Splitting the fingers adds about 43 % to one `top` run, which stays under the 3 minutes that one run may take.
