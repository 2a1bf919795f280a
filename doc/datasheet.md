# ditvlna datasheet

ditvlna is a differential low-noise amplifier hard macro for the 58 to 64 GHz band in IHP SG13G2. It takes the 100 ohm differential signal from the receiver input and drives the on-chip mixer (100 ohm in parallel with 30 fF) with at least 12 dB of flat gain. It runs from 1.2 V ±5 % over 0 to 85 C and trims its own bias after reset from a 50 uA reference current and a 10 MHz clock, so you only have to supply power, IREF, CLK and RST_N.

The input stage is a common-base pair whose bases are driven from the emitters through a transformer with negative coupling (T1), which boosts its transconductance about twofold, so the 50 ohm match per side needs about half the current of a plain common-base pair. A transformer-coupled (T2), neutralised common-emitter pair drives the output through a centre-tapped coil. Every RF transistor is one npn13G2 unit at 0.5 mA, and a replica of eight such units sets their shared base bias VB. A 6-bit DAC, a regulator loop, a StrongARM comparator and successive-approximation logic find the DAC code that puts the replica on 80 times IREF.

## Pins

| Pin | Type | Level | Description |
|---|---|---|---|
| INP, INN | RF in | DC blocked | 100 ohm differential input, through on-chip 1 pF MIM capacitors to T1's emitter winding |
| OUTP, OUTN | RF out | DC at VCC2 | output to the mixer, 100 ohm in parallel with 30 fF, biased at VCC2 through the output coil |
| VCC1 | supply | 1.2 V ±5 % | stage 1 collectors through T2's primary tap |
| VCC2 | supply | 1.2 V ±5 % | stage 2 collectors through the output coil's tap |
| VDD | supply | 1.2 V ±5 % | reference, DAC, regulator, replica, comparator and trim logic |
| VSS | ground | 0 V | ground and substrate |
| IREF | analog in | current | 50 uA sourced into the pin, which feeds a cascoded NMOS mirror diode |
| CLK | digital in | VSS to VDD | 10 MHz trim clock, into a kit buffer (sg13g2_buf_2) |
| RST_N | digital in | VSS to VDD | active low reset into a kit buffer (sg13g2_buf_1), the search starts when it rises |
| DONE | digital out | VSS to VDD | high once the trim code is final, from a kit buffer (sg13g2_buf_4) |

VCC1 and VCC2 are separate pins, so you can read each stage's current on its own supply. The `top` testbench ramps all three supplies and IREF together from zero in 1 us.

## Supplies and reference

| Supply | Current at tt after trim | Load |
|---|---|---|
| VCC1 | 1.003 mA | stage 1, two units |
| VCC2 | 10.005 mA | stage 2, twenty units |
| VDD | about 9.4 mA | replica (4 mA), the 80 x IREF reference copy (4 mA), DAC, regulator, comparator bias and logic |
| IREF | 50 uA | sourced by you, not counted in the power |

These currents come from the `top` testbench at tt, 64 clock cycles after reset release, on the extracted core (the nominal tt run of `make mismatch`, whose error and power equal the sign-off run's). The VDD current is the remainder of the 24.50 mW of supply power after VCC1 and VCC2.

## Start-up and trim

While RST_N is low, the trim code is mid-scale (100000), DONE is low and the comparator clock is gated off. The DAC therefore biases the amplifier at mid-scale while the supplies come up and until the search starts.

The search starts on the first falling CLK edge after RST_N rises and tries one bit every four clock periods, from the MSB down. The code changes on a falling edge, and the comparator is clocked only on the fourth rising edge after it, so VB settles for 350 ns before each decision. The logic clears the trial bit when the replica's current is above the reference (the drop on Rrep exceeds the drop on Rref). After the sixth decision the half-LSB cell turns on, DONE rises, and the comparator clock stops, so no clock edge or kickback reaches the bias while the amplifier runs. CLK may keep running after DONE. A new low pulse on RST_N at any time restarts the search from mid-scale.

| Event | Time after RST_N rises, 10 MHz clock |
|---|---|
| first falling CLK edge starts the count | at most 100 ns |
| first comparator clock, MSB decision | 350 ns after the count starts |
| MSB kept or cleared, next trial bit set | 400 ns after the count starts |
| each further bit | 400 ns later |
| LSB decision, DONE rises, half-LSB cell on | 2.4 us after the count starts, at most 25 clock cycles |
| stage currents read by the testbench | 64 clock cycles (6.4 us) |

The `top` testbench releases RST_N at 1.5 us, after the supplies have ramped in 1 us, with 200 ps edges on CLK and RST_N behind 50 ohm. It reads the currents at 7.9 us and then applies a 61 GHz tone at -40 dBm. The final codes at tt, ss_hot, ss_cold and ff_cold were 39, 38, 35 and 46.

| Logic signal | Width | Meaning |
|---|---|---|
| CODE[5:0] | 6 | DAC code, mid-scale in reset, final at DONE |
| HALF | 1 | half-LSB cell, on with DONE to centre the result |
| DONE | 1 | search finished, also the macro pin |
| CMP_EN | 1 | comparator clock gate, high for one rising edge per bit |

## Performance

Every figure below comes from one `signoff run signoff/ditvlna.toml`, on the extracted core with the other blocks simulated from their schematics, unless the last column says otherwise. Corners are tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 85 C, wcs resistors, capacitors and HBTs), ss_cold (the same at 0 C) and ff_cold (ff, 1.26 V, 0 C, bcs). The limits are the specification's.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Testbench, view |
|---|---|---|---|---|---|---|
| Sdd21 at 58 GHz (dB) | | 18.52 | 14.47 | 16.97 | 21.93 | sparam, extracted core |
| Sdd21 at 61 GHz (dB) | at least 12 | 18.18 | 14.36 | 16.82 | 21.15 | sparam, extracted core |
| Sdd21 at 64 GHz (dB) | | 18.23 | 14.41 | 16.94 | 21.02 | sparam, extracted core |
| Lowest Sdd21, 58 to 64 GHz (dB) | at least 12 | 18.16 | 14.36 | 16.82 | 21.01 | sparam, extracted core |
| Gain ripple, 58 to 64 GHz (dB) | at most 1.5 | 0.36 | 0.11 | 0.15 | 0.92 | sparam, extracted core |
| Noise figure, highest in 58 to 64 GHz (dB) | at most 7 | 4.54 | 5.88 | 4.81 | 3.68 | noise, extracted core |
| Sdd11, highest in 58 to 64 GHz (dB) | at most -8 | -13.3 | -16.6 | -13.4 | -11.5 | sparam, extracted core |
| Differential K, lowest in 1 to 110 GHz | above 1 | 21.4 | 46.2 | 33.6 | 5.16 | sparam, extracted core |
| Differential abs(Delta), highest in 1 to 110 GHz | below 1 | 0.936 | 0.932 | 0.932 | 0.939 | sparam, extracted core |
| Common-mode mu, lowest in 1 to 110 GHz | above 1 | 1.38 | 1.51 | 1.39 | 1.31 | sparam, extracted core |
| CMRR at 61 GHz (dB), stretch | at least 10 | 42.2 | 41.4 | 41.3 | 42.6 | sparam, extracted core |
| Stage current error after trim (%) | at most 5 | 0.27 | 0.54 | 0.29 | 0.06 | top, extracted core |
| Transient gain at 61 GHz after self-trim (dB) | at least 12 | 18.04 | 14.21 | 16.69 | 21.03 | top, extracted core |
| Power (mW) | at most 40 at tt | 24.50 | 23.16 | 23.13 | 25.74 | top, extracted core |
| DAC droop at full code (%) | at most 2 | 0.45 | 0.47 | 0.57 | 0.40 | dac, extracted core |
| Qm's emitter against VSET at full code (mV) | within 2 | 0.67 | -0.26 | -1.00 | 0.78 | dac, extracted core |
| VDD minus VB at full code (mV) | at least 50 | 165.7 | 120.3 | 51.4 | 238.1 | dac, extracted core |
| VB loop phase margin, worse of mid-scale and full code (deg) | at least 45 | 80.3 | 84.4 | 88.8 | 75.8 | dac, extracted core |
| VB settling after an MSB step (ns) | below 350 | 134 | 193 | 274 | 113 | dac, extracted core |
| Comparator threshold, ramp against static (LSB) | below 0.1 | 0.060 | | 0.030 | | comparator, schematic |
| Trim logic bench, failed checks | 0 | 0 | | | | logic, RTL in Icarus |
| Trim logic reset test, unknown output bits | 0 | 0 | | | | logic, RTL in Icarus |

The comparator row applies at tt and ss_cold, and the logic rows at tt only, because no process corner bears on an RTL simulation. The sparam and noise figures were repeated exactly by `signoff sim signoff/ditvlna.toml sparam noise --corner tt,ss_hot,ss_cold,ff_cold --out build/runs/ds -j 2`, the run that the curves below are drawn from. Common-mode mu is lowest at 1 to 1.5 GHz, behind the 1 pF DC blocks.

One npn13G2 unit at 0.5 mA and VCE of 1 V (`make device`, schematic) has fT of 241 GHz, an MSG of 11.9 dB and a unilateral gain of 15.2 dB at 61 GHz at tt, and 181 GHz, 10.7 dB and 12.1 dB at ss_hot.

## Curves

The curves are drawn by `python3 doc/plots.py --datasheet --runs build/runs/ds/spec` from the sparam and noise run folders of the `signoff sim` command above, on the extracted core. The grey band is 58 to 64 GHz and the black line is the specification's limit.

![Sdd21 at the four corners](img/ds_sdd21.png)
![Sdd11 at the four corners](img/ds_sdd11.png)

The gain peaks between 51.75 and 53.25 GHz at every corner, below the band, and varies by at most 0.92 dB inside it.

![Noise figure at the four corners](img/ds_nf.png)

The noise testbench sweeps 58 to 64 GHz only, so the noise figure is drawn over the band alone. It comes from .noise at the trimmed operating point, with the source noise referred to 290 K.

## Stage currents over mismatch

![Stage current error over 100 mismatch samples](img/ds_stage_currents.png)

The histogram shows each stage's current error after the self-trim over 100 fixed-seed mismatch samples at tt, on the extracted core. The samples come from `make mismatch`, which runs the `top` testbench over 100 seeds, and the same script draws them from that run's `build/runs/mismatch/spec/values.csv`.

| Stage | Samples | Mean error | Sigma | Worst | Aim |
|---|---|---|---|---|---|
| Stage 1 (two units, 1.0 mA) | 100 | +0.01 % | 1.76 % | -5.27 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 2 (twenty units, 10 mA) | 100 | +0.05 % | 0.96 % | +2.25 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 1, CI samples | 10 | -0.46 % | 1.49 % | -2.24 % | |
| Stage 2, CI samples | 10 | -0.02 % | 1.11 % | +1.93 % | |

Stage 1 misses its sigma aim, and one of the 100 samples (sample 12, at 3.0 sigma) lies beyond the specification's 5 %. This is an open item. The ten samples of the sign-off run's `stage_current_mismatch` row stay within 2.24 %. The final codes of the 100 samples lie between 22 and 54, so the search never reaches either end of the DAC.

## Power

The macro draws 24.50 mW at tt after the trim, against the specification's 40 mW, with the bench reference excluded. Stage 2 takes about half of it (12.0 mW on VCC2), stage 1 1.2 mW on VCC1, and the bias section the rest on VDD. The power is 23.16 mW at ss_hot, 23.13 mW at ss_cold and 25.74 mW at ff_cold. These four figures come from the `top` testbench in the sign-off run, and the split by supply from the currents given under Supplies and reference, all on the extracted core.

## Layout

![Layout of the core](img/core_layout.png)

The drawn core is 101.9 x 199.6 um. It holds the RF units, the neutralisation dummies, the replica, Qm, the emitter resistor array and the DAC. The HBT array is at the north end, the resistor array below it and the DAC at the south edge. T1's windings and T2's primary face the north edge, T2's secondary the east edge and the output coil the west edge, and the bias, code and supply ports leave on the south edge. The transformers and the output coil are drawn in a later step, and the DC blocks and the bias blocks are simulated from their schematics.

`signoff run signoff/core.toml` passes DRC, LVS, extraction and the `core` testbench, whose reverse isolation of the neutralised stage 2 at 61 GHz is -40.1, -38.9, -39.2 and -41.4 dB at tt, ss_hot, ss_cold and ff_cold (at most -33 dB).

## Limits of the simulation

- T1, T2 and the output coil are lumped half-windings with every coupling, a series resistance for Q = 12 at 61 GHz, an estimated capacitance to substrate and the estimated inductance of each feed from the core. Their drawn versions and the check against these models are a later step.
- The core's extraction holds capacitance only. Route inductance inside the core is counted in the feeds of the lumped blocks, and the extracted capacitors do not follow the capacitor corner.
- The noise figure comes from .noise at the trimmed operating point, so it is an estimate. ngspice has no periodic noise analysis. The comparator clock stops at DONE, so no clock edge reaches the bias while the amplifier runs, but the CLK input buffer and the logic still switch if you keep CLK running.
- No large-signal figure is simulated on the transistors yet. The `top` testbench applies one 61 GHz tone at -40 dBm.
- Mismatch was run at tt only, over 100 fixed seeds. Nine crossings of the supply, temperature and process ranges were run outside CI on the shortest testbench of each block. The comparator's threshold row is missed at the three fast and hot crossings (at most 0.26 LSB against 0.1 LSB), where the self-trim still ends within 0.84 %.
- The macro contains no pads and no ESD devices.

## Behavioural model

This section is not written yet. It will describe the Verilog-A model of the amplifier under OpenVAF: its ports, the ddt resonator whose gain, centre and Q are fitted from the transistors' Sdd21 at each corner, its white noise and its cubic term fitted from transistor compression. It will give the model's Sdd21 at 61 GHz against the transistors (row `model_s21`, within 1 dB at the same corner), the two-tone IIP3 (stretch row `iip3`, at least -10 dBm), the transistors' noise figure from 40 to 80 GHz, and the range of frequency and level over which you can use the model.

## Trim logic implementation

This section is not written yet. It will describe `trim_sar` as it goes through the kit's stock OpenROAD flow: its cells and area, routing violations (row `flow_routing`) and the worst slack at the slow and fast corners with a 5 % derate (rows `flow_slack_slow` and `flow_slack_fast`).
