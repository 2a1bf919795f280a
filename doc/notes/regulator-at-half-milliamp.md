# VB regulator at J = 0.5 mA

## Cause

When every unit moved from 0.35 to 0.5 mA, the regulator kept its old sizes (a 150 uA pull-up of 24/1 um, an 80/4 um output device and a 1.5 pF Miller capacitor). The `dac` testbench then gave a settling time of 352.5 ns at ss_hot and 345.9 ns at ss_cold, against 350 ns. VB sits about 10 mV higher at the new density, and the base currents are 1.4 times larger (up to 60 uA at ss_hot), so the pull-up fell into triode. At ss_hot and mid-scale it carried 96 uA instead of 147 uA with a saturation voltage of 354 mV, and its 2.3 kohm output resistance left a DC loop gain of 25 dB and a crossover near 2 MHz.

A pull-up four times wider for a lower overdrive brought the settling time to 244 ns at ss_hot and 319 ns at ss_cold, but the phase margin at ff_cold fell to 58.5 degrees, below the 60 degrees that the design aims for. The gate of the 80/4 um output device loaded OUT1 with a capacitance close to that of the Miller capacitor, so it made a third pole with the nulling resistor.

## Fix

The tail diode, the tail and the pull-up are four times wider at the same length, and the pull-up carries 162.5 uA. The output device is 20/1 um, with the same W/L as before. The Miller capacitor is 30 x 30 um (1.35 pF). The `dac` testbench now gives these figures on the schematic.

| Corner | Phase margin | Settling after an MSB step | Droop at full code |
|---|---|---|---|
| tt | 75.8 deg | 119 ns | 0.43 % |
| ss_hot | 82.5 deg | 185 ns | 0.43 % |
| ss_cold | 87.3 deg | 248 ns | 0.53 % |
| ff_cold | 70.3 deg | 99 ns | 0.40 % |

The offset between VQM and VSET stays within 1.5 mV at mid-scale and full code at the four corners.
