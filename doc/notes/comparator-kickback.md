# Kickback through the preamplifier

## Cause

With the real sense network, the `comparator` bench at tt first gave `threshold_error_lsb` = 0.32, against a limit of 0.1. The comparator alone, with ideal sources on SREP and SREF, was within 5 uV of the static threshold, so the error came from the sense nodes. The StrongARM kicked the preamplifier outputs PA and PB by about 140 mV at each evaluation. The input pair's gate-drain capacitance carried that step to SREP and SREF, and the two nodes do not hold exactly the same capacitance (the cascode drain of the reference copy adds a few tenths of a picofarad on SREF).

## Fix

A 0.6 pF MIM capacitor on each of PA and PB filters the kick (about 4 ns with the 6 kohm load, still far inside the 350 ns that the trim allows). At J = 0.5 mA, with 4 mA in each sense resistor and one LSB of 16 uA, the bench gives 0.010 to 0.029 LSB at the four corners, which is one to three steps of the ramp.
