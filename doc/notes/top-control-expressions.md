# Parameters in the top testbench control block

## Cause

The first `top` testbench started its transient with `tran 1n {tstop} 0 1n` inside `.control`. ngspice does not expand braces there, so the run stopped with "TSTOP is invalid, must be greater than zero" and printed no figures.

## Fix

The bench timing is written twice: as `.param` values for the sources, and as numbers in `let` vectors that the control block substitutes with `$&`. The supply voltage that the power and the code thresholds need is read from `v(VDD)` at the read time, because a `.param` is not visible in the control block either.
