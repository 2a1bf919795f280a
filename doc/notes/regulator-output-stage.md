# VB regulator output stage and phase margin

## Cause

The first regulator had a PMOS pull-up with its gate at VSS. Its current followed the supply and process from corner to corner, so the NMOS output device had to move far from balance, and in the `dac` testbench the loop held VQM 8 mV above VSET at ff_cold. A current-source pull-up with the same first stage (2 um long devices) still gave a DC loop gain of only 24 to 38 dB.

After the pull-up became a 150 uA PMOS current source and the first stage used longer devices, the phase margin was 82 degrees at ss_cold but only 54 degrees at ff_cold with a 1.6 pF Miller capacitor and a 1.1 kohm nulling resistor. The 2.4 pF capacitor gave 67 degrees there, but then VB took 335 ns to settle after an MSB step at ss_hot, against 350 ns.

## Fix

The pull-up is a mirror of the regulator bias, and it stays able to source every base current when VB is close to VDD at ss_cold. The input pair is 40/4 um and the mirror 8/4 um, so the offset is now between 0.2 and 2.2 mV. The Miller capacitor was 1.6 pF with a 5 kohm nulling resistor, which put the zero near 20 MHz. At J = 0.35 mA the `dac` testbench gave a phase margin between 62 and 83 degrees and a settling time between 76 and 270 ns over the four corners. The sizes and figures at J = 0.5 mA are in the note on the regulator at that density.
