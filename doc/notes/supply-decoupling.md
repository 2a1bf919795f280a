# RF supply decoupling

T2's primary tap (PT2) reaches VCC1 through `xrpt2` (13 ohm), and the output coil's tap (TO) reaches VCC2 through `xrto` (3.4 ohm). These resistors damp the common-mode resonances of the two stages, and they only work if the far end of each is an AC ground. A MIM capacitor of 2.4 pF from each of VCC1 and VCC2 to VSS, in series with an 11 ohm kit resistor, now provides that ground on the chip (`xcdt2` with `xrdt2`, and `xcdto` with `xrdto`, in `ditvlna_rf`). The resistor damps the resonance of the capacitor with the supply pin's inductance near 4.6 GHz (its characteristic impedance is about 14 ohm). The capacitor's bottom plate sits on the resistor's side, so its substrate capacitance loads no signal node. The branches carry no DC.

The `sparam`, `noise` and `top` testbenches feed VCC1, VCC2 and VDD through 0.5 nH and 0.3 ohm a pin, which stand for the package and the board. In `noise` these resistors are noiseless, as are the source and load, so that only the amplifier is counted. `top` reads power at the pins, so the package's drop is left out of it.

## Cause

With ideal supplies the tap resistors saw a perfect AC ground. Through 0.5 nH a pin the far end of each tap resistor is nearly open at 40 to 50 GHz, so the common-mode loops of both stages lost their damping (design review R28). With the windings of the design note "Lumped windings' DC resistance" in place and no decoupling, the supply network took common-mode mu at ff_cold from 1.25 (at 1 GHz) to 1.07 at 44 GHz, and abs(Scc22) at 44 GHz from 0.67 to 0.94. Differential K, S21, ripple and S11 did not move. These figures come from the extracted core, from `signoff sim signoff/ditvlna.toml sparam --corner ff_cold`, with and without the supply network in the testbench.

## Attempts

Each attempt ran a scratch copy of the `sparam` deck (and the `noise` deck where named) on the extracted core at the four corners, with the trim search of the deck. Every figure is from the extracted core.

| Attempt | What was changed | Figures | Result |
|---|---|---|---|
| 1 | 2.4 pF in series with 11 ohm from PT2 to VSS, and 2.4 pF in series with 3 ohm from TO to VSS, at the taps | common-mode mu at least 1.23 (ff_cold, 19 GHz) | met, but the tap resistors no longer damp the taps |
| 2 | the same capacitors and resistors behind the tap resistors, from VCC1 and VCC2 to VSS | common-mode mu at least 1.28 (ff_cold, 1 GHz), at least 1.49 above 20 GHz | met |
| 3 | as 2 with 11 ohm in both branches | common-mode mu at least 1.28 (ff_cold, 1 GHz), at least 1.52 above 20 GHz | met, committed |

Capacitors at the taps themselves had already failed on the ideal supplies of the earlier retune (design note "S21 at ss_hot", attempt 8d), because they short the tap resistor that damps the common mode. Behind the resistor the capacitor restores the ground that the resistor was sized against.

## abs(Delta) below 5 GHz

With the drawn DC resistance in the windings, both ports of the amplifier are nearly lossless reactances at low frequency. The input sees the 1 pF DC blocks in series with T1's emitter winding, and the output sees the output coil's short to its tap, so abs(Sdd11) is 0.999 and abs(Sdd22) 0.997 at 1 GHz. The highest abs(Delta) is then 0.996 at 1 GHz at every corner, where it was 0.936 to 0.939 while the windings carried their RF loss at DC. It falls under 0.95 above about 6 GHz. The row asks abs(Delta) below 1, which holds, and K is above 1e5 there, so the amplifier is unconditionally stable. The architecture's aim of 0.95 is not met below about 6 GHz.

| Attempt | What was changed | Figures | Result |
|---|---|---|---|
| 4 | behind each input DC block, a kit resistor of 11 to 29 ohm bypassed in band by a 1.4 to 3.8 pF MIM, without the MIM's bottom-plate capacitance | highest abs(Delta) 0.941 to 0.968 at ff_cold (1 GHz), NF within 0.03 dB and S11 within 0.1 dB | shows the size needed, but leaves out the plate |
| 5 | as 4 with 32 ohm and 3 pF, with 20 fF of bottom plate from the kit's Metal5 area capacitance | highest abs(Delta) 0.938, NF at ss_hot 6.50 dB against 5.90, S11 at ff_cold -10.1 dB | dropped |
| 6 | as 5 with 2 pF and 14 fF, and T1's emitter winding shortened to 72 pH to resonate the plate | highest abs(Delta) 0.931, NF at ss_hot 6.12 dB, S11 at ff_cold -10.4 dB | dropped |

The damping costs 0.2 to 0.6 dB of noise figure in band for a figure that describes the passive blocks below 6 GHz (the architecture's Budgets note that abs(Delta) and mu there describe the DC blocks), so it was left out.

## Figures

These figures come from the extracted core, from `signoff sim signoff/ditvlna.toml sparam --corner CORNER` and `noise` at each corner (run folders `build/runs/fin1_sp_CORNER` and `fin1_nz_CORNER`), with the supply network and the decoupling in place.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Trim code | 39 | 38 | 35 | 46 |
| S21 at 58 / 61 / 64 GHz (dB) | 18.73 / 18.21 / 18.06 | 14.70 / 14.39 / 14.21 | 17.18 / 16.85 / 16.74 | 22.12 / 21.19 / 20.88 |
| Lowest S21, 58 to 64 GHz (dB) | 18.06 | 14.21 | 16.74 | 20.88 |
| Ripple (dB) | 0.67 | 0.48 | 0.45 | 1.24 |
| NF (dB) | 4.49 | 5.90 | 4.78 | 3.63 |
| S11 (dB) | -13.3 | -16.7 | -13.4 | -11.4 |
| K, lowest | 19.3 | 41.7 | 25.5 | 8.97 |
| abs(Delta), highest | 0.996 | 0.996 | 0.996 | 0.996 |
| Common-mode mu, lowest | 1.35 | 1.42 | 1.36 | 1.28 |
| CMRR at 61 GHz (dB) | 43.2 | 41.8 | 42.3 | 44.0 |

Every row holds at every corner. The architecture's aims for S11 (-12 dB) and NF (5 dB) stay unmet at ff_cold and ss_hot as before, and the aim for abs(Delta) is unmet below 6 GHz as described above. The wider stage 2 DC paths of the design note "Core current density" came later and led to one more retune, whose figures are in the design note "S21 at ss_hot".
