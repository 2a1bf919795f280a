# RF tanks resonating far below the band

## Cause

The first RF netlist took its coil values from a hand estimate (600 pH for the T1 base winding, 300 pH for each T2 half, 150 pH for each output half). An S-parameter run at tt with the bias held by an ideal source peaked at 29.5 GHz, with Sdd21 of 3.5 dB at 61 GHz and a Rollett K below zero near 27 GHz. The estimate had left out the collector-substrate capacitance of the twenty stage 2 units, which with the neutralisation dummies comes to about 60 fF a side.

## Fix

Each tank was resized from the capacitance that it actually carries, and then the windings, couplings, the interstage shunt resistor and the fixed interstage MIM capacitor were tuned together by a Nelder-Mead search over S-parameter and noise runs at tt, ss_hot, ss_cold and ff_cold, with S11, noise figure, K and common-mode mu held as penalties. The search scripts stay outside the project. The values in `xfmr_boost`, `xfmr_inter`, `coil_out` and the RF section of `ditvlna_analog` come from that search.
