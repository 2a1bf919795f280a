# VB regulator at full code

At ss_cold with the DAC at full code, VB sits only about 51 mV below VDD. VB is Qm's VBE plus VSET, so the regulator cannot move that figure. What it must do is keep Qm's emitter at VSET there, with its pull-up in triode and every base current still coming out of it. The `dac` testbench prints `vb_error_mv` (VQM minus VSET) and `vb_headroom_mv` (VDD minus VB) at full code, and the loop's phase margin at mid-scale and at full code. The own rows `vb_regulation` (within 2 mV) and `vb_headroom` (at least 50 mV) hold them at every corner.

## Cause

With the 162.5 uA pull-up, the first run of the new figures gave a VB error of -1.43 mV at ss_cold and full code (`signoff sim signoff/ditvlna.toml dac --corner ss_cold`, schematic, DAC in 1 um fingers). A scratch copy of the testbench that draws extra DC current from VB at ss_cold and full code showed how little was left (the first row with the DAC in 1 um fingers, the second with the committed netlists):

| Extra load on VB | 0 | 20 uA | 40 uA | 60 uA | 80 uA |
|---|---|---|---|---|---|
| VB error, 162.5 uA pull-up | -1.43 mV | -2.33 mV | -3.71 mV | -8.64 mV | -22.0 mV |
| VB error, 325 uA pull-up | -1.00 mV | -1.33 mV | -1.70 mV | -2.12 mV | -2.61 mV |

The output device ran at too little current to hold its gate near the mirror's, and the loop had little gain left.

## Fix

The pull-up is twice as wide (208/1 um, 325 uA) and the output device 2.2 times (44/1 um), so the output stage keeps its balance at every corner. The Miller capacitor and the nulling resistor are unchanged. The attempts, each over the four corners with the DAC in wide fingers:

| Pull-up | Output device | VB error, lowest to highest | Error at 60 uA extra load, ss_cold | Worst phase margin |
|---|---|---|---|---|
| 1 x (162.5 uA) | 20/1 um | -1.40 to +0.99 mV | | 70.2 deg |
| 1.5 x | 30/1 um | -1.12 to +0.84 mV | -2.89 mV | 74.1 deg |
| 2 x | 40/1 um | -0.80 to +1.10 mV | -1.96 mV | 75.9 deg |
| 2 x | 48/1 um | -1.18 to +0.49 mV | | 76.2 deg |
| 2 x (chosen) | 44/1 um | -1.00 to +0.78 mV | -2.12 mV | 76.0 deg |
| 2.5 x | 52/1 um | -0.78 to +0.98 mV | -1.62 mV | 77.0 deg |

The chosen sizes centre the error between the corners for 163 uA more supply current than the first cut. The 2.5 x stage gains little more for another 80 uA. The `dac` testbench gives these figures with the committed netlists (`signoff sim signoff/ditvlna.toml dac --corner tt,ss_hot,ss_cold,ff_cold`, schematic):

| Corner | VB error | VB headroom | Margin, mid-scale | Margin, full code | Settling | Droop |
|---|---|---|---|---|---|---|
| tt | +0.67 mV | 165.7 mV | 80.5 deg | 80.7 deg | 130 ns | 0.45 % |
| ss_hot | -0.26 mV | 120.3 mV | 84.5 deg | 86.0 deg | 186 ns | 0.47 % |
| ss_cold | -1.00 mV | 51.4 mV | 88.9 deg | 91.1 deg | 257 ns | 0.57 % |
| ff_cold | +0.78 mV | 238.1 mV | 76.3 deg | 76.0 deg | 109 ns | 0.40 % |

Note that a smaller error at ss_cold costs headroom one for one, because a negative error lowers VB. At the chosen sizes 1.4 mV of headroom and 1.0 mV of error margin are left there.
