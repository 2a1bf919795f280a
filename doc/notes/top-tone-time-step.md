# Time step over the top testbench tone

## Cause

The first full `signoff run` failed the `top` post-processing at ff_cold with "vout is not a clean 61 GHz tone (residual 0.00623 against amplitude 0.0362)". ngspice had taken steps of up to 33 ps through the tone, two per period, because the maximum step of 1 ns applies to the whole 7.9 us run. With a 0.25 ps grid of breakpoints over the tone, the next run failed at ss_hot and in one mismatch sample with "time does not rise steadily": steps of 1e-16 s next to a breakpoint printed as equal times, because `wrdata` writes absolute times near 7.9 us with too few digits.

## Fix

A bench-only pulse source with 0.5 ps corners starts with the tone, so its breakpoints hold the step fine over the last 1.2 ns only. The window is written with its time counted from its own start. At ff_cold the transient gain is 18.89 dB with the 0.5 ps grid and 18.93 dB with 0.25 ps, against 19.05 dB for Sdd21 from the S-parameter bench at the same corner (J = 0.35 mA netlist).
