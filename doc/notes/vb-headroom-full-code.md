# VB headroom at full code

## Cause

VB must stay at least 50 mV below VDD at ss_cold with the DAC at full code, so that the regulator's pull-up can still source every base current. At J = 0.5 mA, Qm needs a VBE of 0.883 V at ss_cold and full code, and VSET reaches 212 mV there (185 mV at mid-scale with the resistor corner, times the 1.146 top of the first DAC range). A scratch copy of the `dac` testbench that reads VB at mid-scale and at full code put VB 46.4 mV below VDD at 1.14 V. D and J are fixed, so the only free quantity was the top of the range.

## Fix

The DAC range is narrowed to 0.872 to 1.122 of nominal, and the LSB falls to 0.40 % of target. The fixed part has 440 fingers, mid-scale with the half-LSB cell on has 505, and the PG diode has 108 fingers, so VSET is 170.1 mV at tt at mid-scale. At ss_cold, VB is now 51.4 mV below VDD at full code and 77.7 mV at mid-scale.

The smaller range still leaves the search far from both ends. A scratch deck with the trim search of the `sparam` testbench lands on codes 33, 41, 36 and 27 at tt, ss_hot, ss_cold and ff_cold, and ten fixed-seed mismatch samples at tt land between 27 and 41.

Note that 1.122 is close to the 1.12 that the trim budget asks for. If you change the finger counts, check the range again.
