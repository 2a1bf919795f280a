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

VCC1 and VCC2 are separate pins, so you can read each stage's current on its own supply.

## Supplies and reference

| Supply | Current at tt after trim | Load |
|---|---|---|
| VCC1 | 1.003 mA | stage 1, two units |
| VCC2 | 10.003 mA | stage 2, twenty units |
| VDD | 9.39 mA | replica (4 mA), the 80 x IREF reference copy (4 mA), DAC, regulator, comparator bias and logic |
| IREF | 50 uA | sourced by you, not counted in the power |

These currents come from the `top` testbench at tt in the sign-off run, 64 clock cycles after reset release, on the extracted core, read at the pins behind the testbench's supply network (0.5 nH and 0.3 ohm a pin).

## Start-up and trim

Bring VCC1 and VCC2 up with VDD, source IREF no earlier than VDD, and release RST_N at least 0.5 us after all of them have settled, as the `top` testbench does. The search does not wait for the supplies or IREF. With VCC1 and VCC2 3 us later than VDD, it ends on code 60 and both stages sit about 8 % above target (design review R30). With IREF sourced before VDD, the pin is driven above the rating of its 1.2 V mirror devices, and a release of RST_N soon after power-up ends the search high at ss_cold, beyond the specification's 5 % (design review R36).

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

The `top` testbench ramps all three supplies and IREF together from zero in 1 us and releases RST_N at 1.5 us, with 200 ps edges on CLK and RST_N behind 50 ohm. It reads the currents at 7.9 us and then applies a 61 GHz tone at -40 dBm. The final codes at tt, ss_hot, ss_cold and ff_cold were 39, 38, 35 and 47.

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
| Sdd21 at 58 GHz (dB) | | 18.88 | 14.96 | 17.41 | 22.11 | sparam, extracted core |
| Sdd21 at 61 GHz (dB) | at least 12 | 18.43 | 14.66 | 17.11 | 21.32 | sparam, extracted core |
| Sdd21 at 64 GHz (dB) | | 18.31 | 14.45 | 16.99 | 21.08 | sparam, extracted core |
| Lowest Sdd21, 58 to 64 GHz (dB) | at least 12 | 18.31 | 14.45 | 16.99 | 21.08 | sparam, extracted core |
| Gain ripple, 58 to 64 GHz (dB) | at most 1.5 | 0.57 | 0.51 | 0.42 | 1.03 | sparam, extracted core |
| Noise figure, highest in 58 to 64 GHz (dB) | at most 7 | 4.48 | 5.95 | 4.83 | 3.59 | noise, extracted core |
| Sdd11, highest in 58 to 64 GHz (dB) | at most -8 | -13.2 | -16.7 | -13.3 | -11.4 | sparam, extracted core |
| Differential K, lowest in 1 to 110 GHz | above 1 | 17.4 | 38.3 | 23.2 | 7.81 | sparam, extracted core |
| Differential abs(Delta), highest in 1 to 110 GHz | below 1 | 0.996 | 0.996 | 0.996 | 0.996 | sparam, extracted core |
| Common-mode mu, lowest in 1 to 110 GHz | above 1 | 1.35 | 1.40 | 1.36 | 1.28 | sparam, extracted core |
| CMRR at 61 GHz (dB), stretch | at least 10 | 43.8 | 41.9 | 42.8 | 44.6 | sparam, extracted core |
| Stage current error after trim (%) | at most 5 | 0.30 | 0.56 | 0.19 | 0.51 | top, extracted core |
| Transient gain at 61 GHz after self-trim (dB) | at least 12 | 18.30 | 14.51 | 16.97 | 21.22 | top, extracted core |
| Power (mW) | at most 40 at tt | 24.42 | 23.08 | 23.04 | 25.74 | top, extracted core |
| DAC droop at full code (%) | at most 2 | 0.45 | 0.47 | 0.57 | 0.40 | dac, extracted core |
| Qm's emitter against VSET at full code (mV) | within 2 | 0.67 | -0.26 | -1.00 | 0.78 | dac, extracted core |
| VDD minus VB at full code (mV) | at least 50 | 165.7 | 120.3 | 51.4 | 238.1 | dac, extracted core |
| VB loop phase margin, worse of mid-scale and full code (deg) | at least 45 | 80.3 | 84.4 | 88.8 | 75.8 | dac, extracted core |
| VB settling after an MSB step (ns) | below 350 | 134 | 193 | 274 | 113 | dac, extracted core |
| Comparator threshold, ramp against static (LSB) | below 0.1 | 0.060 | | 0.030 | | comparator, schematic |
| Trim logic bench, failed checks | 0 | 0 | | | | logic, RTL in Icarus |
| Trim logic reset test, unknown output bits | 0 | 0 | | | | logic, RTL in Icarus |

The comparator row applies at tt and ss_cold, and the logic rows at tt only, because no process corner bears on an RTL simulation. The rows of the behavioural model and of the trim logic's layout are given in their own sections below. Common-mode mu and abs(Delta) are at their worst at 1 GHz, behind the 1 pF DC blocks, where both ports are nearly lossless reactances. Above 20 GHz mu is at least 1.40, and above 6 GHz abs(Delta) is at most 0.959.

One npn13G2 unit at 0.5 mA and VCE of 1 V (`make device`, schematic) has fT of 241 GHz, an MSG of 11.9 dB and a unilateral gain of 15.2 dB at 61 GHz at tt, and 181 GHz, 10.7 dB and 12.1 dB at ss_hot.

## Curves

The curves are drawn by `python3 doc/plots.py --datasheet` from the run folders of the `signoff run` above (the `sparam` testbench for Sdd21 and Sdd11, and the transistors' noise run of the `model` testbench, which sweeps 40 to 80 GHz), of `make linearity`, `make spectrum` and `make mismatch`, all on the extracted core. The Sdd21, Sdd11 and NF curves come from the present sign-off run, and the mismatch, compression and spectrum curves from earlier runs of those targets, before the changes of the emitter wiring, the windings' DC resistance and the supply network. The grey band is 58 to 64 GHz and the black line is the specification's limit.

![Sdd21 at the four corners](img/ds_sdd21.png)
![Sdd11 at the four corners](img/ds_sdd11.png)

The gain peaks between 50.25 and 52.0 GHz at every corner, below the band, and varies by at most 1.03 dB inside it.

![Noise figure at the four corners](img/ds_nf.png)

The noise figure comes from .noise at the trimmed operating point, with the source noise referred to 290 K. It rises below the band, where the gain falls, and stays within 0.2 dB of its in-band value up to 70 GHz.

## Stage currents over mismatch

![Stage current error over 100 mismatch samples](img/ds_stage_currents.png)

The histogram shows each stage's current error after the self-trim over 100 fixed-seed mismatch samples at tt, on the extracted core. The samples come from `make mismatch`, which runs the `top` testbench over 100 seeds, and the same script draws them from that run's `build/runs/mismatch/spec/values.csv`.

| Stage | Samples | Mean error | Sigma | Worst | Aim |
|---|---|---|---|---|---|
| Stage 1 (two units, 1.0 mA) | 100 | +0.01 % | 1.76 % | -5.27 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 2 (twenty units, 10 mA) | 100 | +0.05 % | 0.96 % | +2.25 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 1, CI samples | 10 | -0.16 % | 1.39 % | +2.09 % | |
| Stage 2, CI samples | 10 | +0.31 % | 1.30 % | +2.18 % | |

Stage 1 misses its sigma aim, and one of the 100 samples (sample 12, at 3.0 sigma) lies beyond the specification's 5 %. This is an open item. The final codes of the 100 samples lie between 22 and 54, so the search never reaches either end of the DAC. The 100 samples and the histogram come from the earlier drawing, before the emitter resistors, the sense pair, the emitter wiring and the windings' DC resistance changed, and `make mismatch` was not run again since. The ten samples of the present sign-off run's `stage_current_mismatch` row stay within 2.18 % and end on codes 33 to 47.

## Power

The macro draws 24.42 mW at tt after the trim, against the specification's 40 mW, with the bench reference excluded. Stage 2 takes about half of it (12.0 mW on VCC2), stage 1 1.2 mW on VCC1, and the bias section the rest on VDD. The power is 23.08 mW at ss_hot, 23.04 mW at ss_cold and 25.74 mW at ff_cold, at the pins. These four figures come from the `top` testbench in the sign-off run, and the split by supply from the currents given under Supplies and reference, all on the extracted core.

## Layout

![Layout of the core](img/core_layout.png)

The drawn core is 104.0 x 199.6 um. It holds the RF units, the neutralisation dummies, the replica, Qm, the emitter resistor array and the DAC. The HBT array is at the north end, the resistor array below it and the DAC at the south edge. T1's windings and T2's primary face the north edge, T2's secondary the east edge and the output coil the west edge, and the bias, code and supply ports leave on the south edge. The transformers and the output coil are drawn in a later step, and the DC blocks and the bias blocks are simulated from their schematics.

`signoff run signoff/core.toml` passes DRC, LVS, extraction and the `core` testbench, whose reverse isolation of the neutralised stage 2 at 61 GHz is -40.3, -39.1, -39.4 and -41.6 dB at tt, ss_hot, ss_cold and ff_cold (at most -33 dB). Its `emitter_balance` row puts each stage within 0.08 % of the replica's unit current times its units at one VB (at most 0.5 %).

## Limits of the simulation

- T1, T2 and the output coil are lumped half-windings with every coupling, the DC resistance of the drawn length, a loss section for Q = 12 at 61 GHz that carries no DC, an estimated capacitance to substrate and the estimated inductance of each feed from the core. Their drawn versions and the check against these models are a later step.
- The testbenches feed VCC1, VCC2 and VDD through 0.5 nH and 0.3 ohm each, for the package and the board. The macro carries 2.4 pF of decoupling in series with 11 ohm on each of VCC1 and VCC2, and none on VDD. A supply network with more inductance than this must be checked with the `sparam` testbench.
- The core's extraction holds capacitance only. Route inductance inside the core is counted in the feeds of the lumped blocks, and the extracted capacitors do not follow the capacitor corner.
- The noise figure comes from .noise at the trimmed operating point, so it is an estimate. ngspice has no periodic noise analysis. The comparator clock stops at DONE, so no clock edge reaches the bias while the amplifier runs, but the CLK input buffer and the logic still switch if you keep CLK running.
- Compression is simulated on the transistors at 61 GHz only, over the first 0.6 ns of each tone from the trimmed operating point, so a slow shift of the bias under a large signal is not included. Intermodulation is simulated on the model alone.
- Mismatch was run at tt only, over 100 fixed seeds. Nine crossings of the supply, temperature and process ranges were run outside CI on the shortest testbench of each block, before the changes of the emitter wiring, the windings' DC resistance and the supply network. The comparator's threshold row is missed at the three fast and hot crossings (at most 0.26 LSB against 0.1 LSB), where the self-trim still ends within 0.84 %.
- The macro contains no pads and no ESD devices.

## Behavioural model

`model/ditvlna.va` is a Verilog-A model of the amplifier for receiver-level simulation, compiled by OpenVAF (`make all` writes `build/model/ditvlna.osdi`, which ngspice loads with `osdi`). It is a differential two-port with the pins inp, inn, outp and outn, and every parameter is an instance parameter.

| Parameter | Meaning | Fitted from |
|---|---|---|
| rin | input resistance across inp and inn | the real part of the input impedance that gives the transistors' Sdd11 at 61 GHz |
| vn | noise voltage density added to the input voltage (V/sqrt(Hz)) | the transistors' NF at 61 GHz |
| c3 | cubic term, y = x - c3 x^3 on the input voltage, held flat beyond its turning point | the transistors' gain compression at 61 GHz |
| f0, q | centre and loaded Q of a parallel resonator written with ddt | the 3 dB edges of the transistors' Sdd21, f0 = sqrt(fL fH) and Q = f0 / (fH - fL) |
| gain | resonator voltage to open-circuit output voltage | least squares on Sdd21 in dB from 58 to 64 GHz |
| rout | output resistance across outp and outn | the transistors' Sdd22 at 61 GHz with the 30 fF load removed |

The `model` testbench fits the model afresh at each corner, from simulations of the transistors that it runs itself: the trim search and S-parameters of the `sparam` testbench, the noise figure from 40 to 80 GHz, and a 61 GHz single tone at seven levels from -40 to -13 dBm. It then runs the model in ngspice for its Sdd21 and noise at 61 GHz and a two-tone test at 60.9 and 61.1 GHz, 15 dB below the transistors' P1dB. The fitted parameters of a run are written to `model.json` in its folder, so you can take them for your own testbench. Take the corner you design for, because the gain spans 14.7 to 21.3 dB over the four corners.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Sdd21 at 61 GHz, transistors (dB) | | 18.43 | 14.66 | 17.11 | 21.32 |
| Sdd21 at 61 GHz, model (dB) | | 18.56 | 14.74 | 17.20 | 21.48 |
| Model against transistors at 61 GHz (dB) | at most 1 | 0.122 | 0.077 | 0.093 | 0.164 |
| Input P1dB, transistors (dBm) | | -20.28 | -18.00 | -19.39 | -22.09 |
| Input P1dB, model (dBm) | | -19.96 | -17.82 | -19.11 | -21.98 |
| Two-tone IIP3, model (dBm), stretch | at least -10 | -10.46 | -8.21 | -9.54 | -12.35 |
| f0 (GHz), Q | | 60.08, 2.08 | 58.47, 2.15 | 58.87, 2.10 | 61.56, 2.07 |
| rin, rout (ohm) | | 69.8, 165.1 | 80.8, 165.4 | 70.7, 160.5 | 62.0, 158.7 |

Every row but the model's P1dB comes from the `model` testbench in the `signoff run` of the performance table. The model's P1dB comes from an earlier run of `make linearity`, made before the changes of the emitter wiring, the windings' DC resistance and the supply network and not run again since, as are both plots below. `make linearity` runs the `model` testbench at the four corners and sweeps the model with one tone from -40 dBm to 5 dB past the transistors' P1dB, and with two tones from -45 to -25 dBm a tone. Power levels are the available power from the 100 ohm differential source, per tone for two tones. All transistor figures are on the extracted core.

IIP3 misses the stretch row's -10 dBm at tt and ff_cold, the corners with the most gain. The cubic term is fitted from the transistors' own compression, and IIP3 lies 9.6 dB above their P1dB, as for any cubic. The input pair runs at 0.5 mA a side, and with a match its signal current reaches that at about -19 dBm of available power, so stage 1 compresses first, with stage 2 as early at ff_cold (design note "Model IIP3 below the stretch aim"). The row gates nothing and is listed as an open item.

![Compression of the transistors and the model, and the model's IIP3](img/ds_linearity.png)

![Sdd21 and NF of the model beside the transistors, 40 to 80 GHz](img/ds_model_spectrum.png)

The second plot comes from `make spectrum`, which sets the model's curves beside the transistors' from the same runs of `make linearity`. Use the model within these limits:

- The gain follows the transistors within 0.37 dB from 58 to 64 GHz at tt, ss_hot and ss_cold, and within 0.87 dB at ff_cold, whose passband has a hump at either end. One resonator falls far more slowly than the amplifier's three tanks. At tt the model is 2.2 dB low at 50 GHz, 2.4 dB low at 70 GHz and 12.7 dB high at 40 GHz, so the model overstates what reaches the mixer from far out of band.
- The noise is white, so the NF is that of the transistors at 61 GHz at every frequency. Inside the band the transistors differ from it by at most 0.14 dB, and at 50 GHz they are 1.5 dB worse.
- The input is a plain resistance, so Sdd11 has the right magnitude at 61 GHz but not its phase or its slope over frequency, and the input does not change under drive.
- The pins have no common-mode path. Give each pin a DC path in your testbench, as the ports of the S-parameter and tone decks do.
- The model holds no bias, supply, start-up or trim. It stands for the amplifier after DONE has risen.

## Trim logic implementation

`trim_sar` goes through the kit's stock OpenROAD flow (`flow/run.sh`, settings in `flow/config.mk`, constraints in `flow/trim_sar.sdc`). The flow repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and the script then checks the routed block in the `flow` testbench.

| Figure | Limit | Value |
|---|---|---|
| Routing, DRC and antenna violations | at most 0 | 0 |
| Worst setup or hold slack, slow corner, 5 % derate (ns) | at least 0 | 0.447 (hold) |
| Worst setup or hold slack, fast corner, 5 % derate (ns) | at least 0 | 0.188 (hold) |
| Logic testbench failures on the routed netlist | at most 0 | 0 |
| Unknown outputs after reset on the routed netlist | at most 0 | 0 |

These figures come from the `flow` testbench in the same `signoff run`. The block holds 99 cells without fill, with 1433 um2 of cell area, in a core of 104.64 x 105.84 um. Timing is judged on the flow's own RC extraction, one corner at a time. The gate-level runs in Icarus check function and reset, not delays, because Icarus ignores the cell models' timing blocks.

![Routed trim logic](img/trim_sar_layout.png)

The constraints take RST_N to be released 10 to 25 ns after a rising CLK edge, as the testbenches release it. The logic has no reset synchroniser, so your RST_N driver must keep to that window. The flow's minimal KLayout deck reports only density and fill rules on the routed block, which the chip's fill must meet. The guide [Trim logic layout](flow.md) gives the settings and checks in full.
