# DAC output above D at mid-scale

## Cause

The first DAC had 383 fingers in its fixed part, so that mid-scale with the half-LSB cell on made 448 fingers, 3.5 times the 128-finger PG diode, or 175 uA into the 972 ohm Rset. In the first operating point at tt, VSET was 182.5 mV instead of 170 mV. The DAC cells sit at about 1 V of VSD while the PG diode sits at 0.46 V, and the NMOS copy that feeds the diode sees a different VDS from the input diode, so the cells carried 7 % more than their ratio.

## Fix

The fixed part is now 352 fingers, 417 at mid-scale. VSET is 169.9 mV at tt, one LSB is 2/417 (0.48 %) of nominal, and the codes reach 0.845 to 1.148 of mid-scale at every corner.
