# DAC output above D at mid-scale

## Cause

At J = 0.35 mA, the first DAC had 383 fingers in its fixed part, so that mid-scale with the half-LSB cell on made 448 fingers, 3.5 times the 128-finger PG diode, or 175 uA into the 972 ohm Rset. In the first operating point at tt, VSET was 182.5 mV instead of 170 mV. The DAC cells sit at about 1 V of VSD while the PG diode sits at 0.46 V, and the NMOS copy that feeds the diode sees a different VDS from the input diode, so the cells carried 7 % more than their ratio.

## Fix

The fixed part was cut to 352 fingers, 417 at mid-scale, which gave 169.9 mV at tt. The same excess is still there at J = 0.5 mA, where Rset is 680 ohm and carries 250 uA. The fixed part is now 440 fingers, 505 at mid-scale, fed from a 108-finger PG diode, and VSET is 170.1 mV at tt. One LSB is 2/505 (0.40 %) of nominal, and the codes reach 0.872 to 1.122 of mid-scale at every corner (see the note on VB headroom at full code).
