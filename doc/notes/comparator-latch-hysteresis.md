# Comparator hysteresis from the latch load

## Cause

In the first cut of `comparator`, the StrongARM outputs OUTP and OUTN drove the NAND latch directly. The NAND whose output is free to switch loads its input with Miller capacitance, while the other one does not, so the load on the two StrongARM outputs depended on the last decision. A probe with SREF held at 1.05 V and SREP stepped through 1.03, 1.048, 1.07 and 1.048 V (tt, 10 MHz clock through `sg13g2_buf_1`) gave DEC high after the step from 1.03 V but low after the step from 1.07 V, with the same 2 mV input. The decision kept more than 2 mV of hysteresis.

## Fix

Each StrongARM output now drives two inverters at standard-cell size before the NAND latch, so both outputs see the same load whatever the latch holds. The same probe now resolves 0.5 mV steps in both directions, and a slow voltage ramp puts the threshold 5 uV from the static one.
