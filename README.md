# ditvlna

ditvlna is a differential low-noise amplifier hard macro for 58 to 64 GHz in IHP SG13G2. It feeds the on-chip mixer of a 60 GHz receiver with at least 12 dB of flat gain, runs from 1.2 V ±5 % over 0 to 85 C, and trims its own bias after reset.

The input stage is a common-base pair whose bases are driven from the emitters through a transformer with negative coupling (T1), so each emitter sees gm(1 + n|k|). The 50 ohm match per side then needs about half the current that a plain common-base pair would, and Q1's own noise falls by about the same factor. A transformer-coupled common-emitter pair (T2 into Q2, neutralised by cross-coupled dummy units) drives the 100 ohm mixer load through a centre-tapped coil. Every RF transistor is one npn13G2 unit at J = 0.5 mA, and so are the eight units of a replica. One base bias VB, set by a 6-bit DAC through a regulator loop, serves them all. A StrongARM comparator and successive-approximation logic find the DAC code that puts the replica on 80 times the 50 uA bench reference.

```
            T1 (k < 0)                  T2                         output coil
 INP/INN ─> emitter ║ base ─> Q1 CB ─> primary ║ secondary ─> Q2 CE ─> OUTP/OUTN
  1 pF MIM  winding ║ winding  pair    (VCC1 tap)  (VB tap)     pair   (VCC2 tap)
         tap ─ RE1 ─ VSS │ tap ─ VB         emitters ─ RE2 ─ VSS  │ neutralised
                         VB <───────────────────────────┬─────────┴── replica (8 units) ── Rrep ── VDD
                          ^                             │                     │
                    regulator <── Qm emitter            │              preamp + StrongARM + SR latch ── DEC
                          ^                             │                     ^
 IREF ─> NMOS mirror ─┬─> DAC (6 bit + half LSB) ─> Rset (VSET = D)          │
                      └─> reference copy, 80 x IREF ── Rref ── VDD ───────────┘
 CLK ─> buffer ─> clock gate ─> comparator          DEC ─> trim_sar (d_cosim) ─> CODE[5:0], HALF, DONE
```

Every unit group drops the same D = 170 mV across kit resistors in its emitter path, so the kit's 10 % area mismatch of each npn13G2 reaches the current reduced to about a fifth. The RF pairs take that drop at centre taps, which are virtual grounds for the differential signal.

The [ditvlna datasheet](doc/datasheet.md) gives the pins, the start-up and trim sequence, every result with the run that made it, and the main curves.

## Results

Every figure below comes from one `signoff run signoff/ditvlna.toml` of this tree, the run that CI repeats, unless another run is named. The core is drawn and extracted (capacitance only), and the other blocks are simulated from their schematics. Corners are tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 85 C, wcs resistors, capacitors and HBTs), ss_cold (the same at 0 C) and ff_cold (ff, 1.26 V, 0 C, bcs). The lumped blocks carry the inductance of their feeds from the core's ports (design note "RF wire loads and feed inductance") and were tuned on the extraction (design note "S21 at ss_hot"). Each winding carries the DC resistance of its estimated drawn length, and its RF loss sits in a section that carries no DC (design note "Lumped windings' DC resistance"). The testbenches feed VCC1, VCC2 and VDD through 0.5 nH and 0.3 ohm a pin (design note "RF supply decoupling").

| Row (extracted core) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 58 GHz (dB) | | 18.88 | 14.96 | 17.41 | 22.11 |
| S21 at 61 GHz (dB) | at least 12 | 18.43 | 14.66 | 17.11 | 21.32 |
| S21 at 64 GHz (dB) | | 18.31 | 14.45 | 16.99 | 21.08 |
| Lowest S21, 58 to 64 GHz (dB) | at least 12 | 18.31 | 14.45 | 16.99 | 21.08 |
| Gain ripple 58 to 64 GHz (dB) | at most 1.5 | 0.57 | 0.51 | 0.42 | 1.03 |
| Noise figure 58 to 64 GHz (dB) | at most 7 | 4.48 | 5.95 | 4.83 | 3.59 |
| Differential S11 58 to 64 GHz (dB) | at most -8 | -13.2 | -16.7 | -13.3 | -11.4 |
| Differential K, 1 to 110 GHz | above 1 | 17.4 | 38.3 | 23.2 | 7.81 |
| Differential abs(Delta), 1 to 110 GHz | below 1 | 0.996 | 0.996 | 0.996 | 0.996 |
| Common-mode mu, 1 to 110 GHz | above 1 | 1.35 | 1.40 | 1.36 | 1.28 |
| Stage current error after trim (%) | at most 5 | 0.30 | 0.56 | 0.19 | 0.51 |
| Transient gain at 61 GHz after self-trim (dB) | at least 12 | 18.30 | 14.51 | 16.97 | 21.22 |
| Power (mW) | at most 40 at tt | 24.42 | 23.08 | 23.04 | 25.74 |
| DAC droop at full code (%) | at most 2 | 0.45 | 0.47 | 0.57 | 0.40 |
| Qm's emitter against VSET at full code (mV) | within 2 | 0.67 | -0.26 | -1.00 | 0.78 |
| VDD minus VB at full code (mV) | at least 50 | 165.7 | 120.3 | 51.4 | 238.1 |
| VB loop phase margin, worse of mid-scale and full code (deg) | at least 45 | 80.3 | 84.4 | 88.8 | 75.8 |
| VB settling after an MSB step (ns) | below 350 | 134 | 193 | 274 | 113 |
| Comparator threshold, ramp against static (LSB) | below 0.1 | 0.060 | | 0.030 | |
| CMRR at 61 GHz (dB), stretch | at least 10 | 43.8 | 41.9 | 42.8 | 44.6 |
| Model against transistors, Sdd21 at 61 GHz (dB) | at most 1 | 0.122 | 0.077 | 0.093 | 0.164 |
| Two-tone IIP3 of the model (dBm), stretch | at least -10 | -10.46 | -8.21 | -9.54 | -12.35 |

The stage current error is read 64 clock cycles after reset release in the `top` testbench, which powers the whole macro up from zero, lets the logic and the comparator trim it, and then applies a 61 GHz tone at -40 dBm. The final codes were 39, 38, 35 and 47 at the four corners. The trim logic's own testbench and its reset test in Icarus report no failures and no unknown outputs, on the RTL and on the netlist routed by the kit's stock OpenROAD flow. The routed block has no routing, DRC or antenna violation, and its worst slack with a 5 % derate is 0.447 ns at the slow corner and 0.188 ns at the fast one (both hold). The Verilog-A model's rows come from the `model` testbench, which fits the model at each corner to simulations of the transistors that it runs itself. IIP3 misses the stretch row's -10 dBm at tt and ff_cold, where the transistors compress 1 dB at -20.3 and -22.0 dBm of available power. The comparator row applies at tt and ss_cold, where the design review asks for it. Common-mode mu is lowest at 1 GHz, behind the 1 pF DC blocks, and at least 1.40 above 20 GHz. Differential abs(Delta) is highest at 1 GHz too (0.996), where both ports are nearly lossless reactances behind the DC blocks and K is above 1e5. It is at most 0.959 above 6 GHz, so the architecture's aim of 0.95 is missed at the bottom of the sweep (design note "RF supply decoupling").

![Sdd21, Sdd11 and noise figure at the four corners](doc/img/rf_corners.png)

The plot is written by `doc/plots.py` from the run folders of that `signoff run`. At ss_hot the gain stays within 1.5 dB of its 61 GHz value from 53.25 to 70.5 GHz.

### Mismatch

Each stage's error over fixed-seed mismatch samples at tt, on the extracted core. The ten samples are those of the `stage_current_mismatch` row in the same `signoff run`. The 100 samples come from `make mismatch`, which runs the same `top` testbench over 100 seeds and took 47 minutes on seven cores. That record was made before the emitter resistors, the sense pair, the emitter wiring and the windings' DC resistance changed, and it was not run again since, so the 100-sample rows describe the earlier drawing. The ten samples ended on codes 33 to 47.

| Stage | Samples | Mean error | Sigma | Worst | Aim |
|---|---|---|---|---|---|
| Stage 1 (two units, 1.0 mA) | 10 | -0.16 % | 1.39 % | +2.09 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 2 (twenty units, 10 mA) | 10 | +0.31 % | 1.30 % | +2.18 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 1 | 100 | +0.01 % | 1.76 % | -5.27 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 2 | 100 | +0.05 % | 0.96 % | +2.25 % | mean at most 0.5 %, sigma at most 1.6 % |

A sigma from ten samples is uncertain by about a quarter, so the aims are judged on the 100. Stage 1 misses its sigma aim, and one of the 100 samples (at 3.0 sigma) lies beyond the specification's 5 %; this is listed in `signoff/pending`. The same target on the schematic gave 1.58 % with another draw of samples, because the extraction lists the devices in another order and adds the dummies, so the spread is near 1.67 % with an uncertainty of about 0.1 %. Stage 1's own two units give most of it. The final codes lie between 22 and 54, so the search never reaches either end. The terms, their sizes and the fixes are in the design note "Trim spread over mismatch".

### Crossings

The shortest testbench of each block was run once at nine crossings of the specification's ranges on the extracted core, outside CI (`make crossings`, 6 minutes on eight cores). Every row is met there except the comparator's threshold row at the three fast and hot crossings (at most 0.26 LSB against 0.1 LSB), where the self-trim still ends within 0.84 %. The figures are in `doc/crossings.md`. They were run before the changes of the emitter wiring, the windings' DC resistance and the supply network, and not again since.

### Layout

![Layout of the core](doc/img/core_layout.png)

The core is 104.0 x 199.6 um, drawn by `layout/core.py` with klayout.db from the kit's npn13G2 cell and PCells (`make layout` writes `build/layout/core.gds`, and `make layout-plot` the picture). `signoff run signoff/core.toml` passes DRC, LVS, extraction and its `core` bench. The HBT array is at the north end, the emitter resistor array below it and the DAC at the south edge. T1's windings and T2's primary face the north edge, T2's secondary the east edge and the output coil the west edge, and the bias, code and supply ports leave on the south edge.

The HBT array holds 47 active units and 43 dummies in 9 rows of 10 sites. With the array's centre as the origin, the centroids of Q2's P units, Q2's N units, the replica's eight units and the Q1 pair all fall on the origin, the two groups of neutralisation units sit 1.7 um to either side, and Qm sits 10 um west in the centre row. Q2's P and N units alternate along each row on a shared emitter plane. In the resistor array, stage 1's, stage 2's, the replica's, Qm's and Rset's resistors have one common centroid, 64 um south of the HBT array's centre on the same line.

The `core` bench measures stage 2's differential reverse isolation at 61 GHz on the core alone: -40.3, -39.1, -39.4 and -41.6 dB at tt, ss_hot, ss_cold and ff_cold on the extraction (row `q2_isolation`, at most -33 dB). It also reads the differential capacitance at the stage 2 ports, 70.8 fF at B2 and 59.8 fF at C2 at tt against 54.7 and 43.0 fF on the schematic with its old estimated wire loads. Row `emitter_balance` compares each stage's current with the replica's unit current times its units at one VB: within 0.08 % at every corner, at most 0.5 %. The capacitance-only extraction gives the wires no resistance, so each group's emitter wiring is balanced on the drawn geometry instead (design note "Emitter wiring resistance"). A planted layout fault (`tests/faults/layout_neutralisation_row.patch`) draws the outer rows of neutralisation units to their own side's base, and that row catches it at -18.5 dB. The floor plan, the extraction against each estimate and the faults met while drawing are in the design note "Core layout".

The sign-off does not check current density. `layout/current_density.py` does, and `make layout` fails on any shortfall. It reads the drawn GDS with klayout.db and holds the width and cut count at each place of every DC path of 1 mA or more (and one single-unit landing of each kind, which one cut would fail) against the DC limits of the SG13G2 Process Specification, section 2.15, at the target current plus the trim's 5 % and with a margin of 20 %. The places, their currents and the limits are the tables `PLACES`, `WIRE_LIMIT` and `CUT_LIMIT` in that file, and the design note "Core current density" gives the figures and what the repair cost in capacitance at B2 and C2.

Beside it, `layout/emitter_paths.py` stands in for the resistance extraction that the HBT array defeats: it reads each group's emitter path from the drawn GDS as wires and cuts, at the sheet and cut resistances of the SG13G2 Process Specification, sections 2.13 and 2.14, and `make layout` fails when a stage lies more than 0.5 % from the replica at a fixed VB or Qm's path moves the trim by more than 4 codes (design note "Emitter wiring resistance").

The kit's KLayout deck, which the sign-off's DRC runs, reports a narrow line too close to a wide one under the rules on space beside wide metal lines (M1.e, M1.f, Mn.e and Mn.f), but not two wide lines too close to each other, such as two 1 um Metal2 bars 0.22 um apart over 3 um. `layout/wide_space.py` applies those four rules to the drawn GDS with the kit's values, and `make layout` fails on any place too close. On this tree it finds none on Metal1 to Metal5 (design note "Space beside wide metal").

### Device and run time

One npn13G2 unit at J = 0.5 mA and VCE of 1 V (`make device`, schematic) has fT of 241 GHz, an MSG of 11.9 dB and a unilateral gain of 15.2 dB at 61 GHz at tt, and 181 GHz, 10.7 dB and 12.1 dB at ss_hot.

The core's extraction holds 151 MOS devices (the DAC's fixed part in 12 um fingers, its binary cells in 2.1 um fingers and ten end dummies) and 90 HBTs, 43 of them dummies. In the CI run on a clean clone of commit 61d5569 with an empty HOME, `.ci/run` took 1579 s (799 s on 8222ccc in an earlier session, with the same figures). One `top` run took at most 624 s there, because its fourteen runs share the machine's eight cores with the other benches, and a lone `top` run at tt took 6.8 minutes the same day, so the bench allows 20 minutes a run. `.ci/run` prints each deck bench's longest run and its own wall time. The `model` and `flow` testbenches are not in that listing, and their times were not read again for this run (110 s a corner and 62 s in an earlier CI run).

## Getting started

The project needs the machine's EDA tools (ngspice 45, Verilator, Icarus Verilog, OpenVAF, OpenROAD with Yosys and the stock OpenROAD flow under `FLOW_HOME`, KLayout, the IHP SG13G2 kit under `PDK_ROOT`, and a Python with KLayout's module, taken from `PYTHON_EXE`) and `signoff`, the project's sign-off command. The Python packages (numpy, scikit-rf 2.3, scipy, pytest, matplotlib) are installed by the Makefile itself. Two commands set up and run everything on a fresh machine:

```
make main    # whole circuit at the typical corner, prints its figures
make test    # layout, unit tests, then signoff run on every configuration in signoff/
```

Only a final line of `SIGNOFF PASS` from `signoff run` means the macro is signed off. CI prints `signoff/pending`, which lists what is still open.

While you work on one block, run its bench at one corner, for example `signoff sim signoff/ditvlna.toml sparam --corner tt`.

These targets run records that are too long for CI. Their results are written down in the datasheet, the design notes and `doc/crossings.md`:

```
make mismatch    # 100 fixed-seed mismatch samples of the self-trim at tt
make crossings   # the shortest testbench of each block at nine crossings of the ranges
make linearity   # P1dB and IIP3 of the model over input power at the four corners
make spectrum    # gain and NF of the model and the transistors from 40 to 80 GHz
make flow        # the trim logic through the stock OpenROAD flow, into build/flow
```

## Blocks

| Block | File | Contents |
|---|---|---|
| `ditvlna` | `ip/ditvlna.sp` | macro top: the analog top, the trim logic in d_cosim between bridges, kit buffers and clock gate |
| `ditvlna_analog` | `ip/ditvlna_analog.sp` | the RF section and the bias blocks |
| `ditvlna_rf` | `ip/ditvlna_rf.sp` | the RF section with VB as a port: the core, T1, T2, the output coil, DC blocks, tap resistors and bypass capacitors |
| `core` | `ip/core.sp`, `layout/core.py` | RF units, Q2 neutralisation dummies, replica, Qm, emitter resistors, DAC and Rset; drawn from `layout/hbts.py`, `layout/resistors.py` and `layout/dac.py` |
| `vb_regulator` | `ip/vb_regulator.sp` | two-stage amplifier that drives VB until Qm's emitter sits at VSET |
| `xfmr_boost` | `ip/xfmr_boost.sp` | T1, emitter-to-base transformer with negative coupling |
| `xfmr_inter` | `ip/xfmr_inter.sp` | T2, interstage transformer |
| `coil_out` | `ip/coil_out.sp` | centre-tapped output coil |
| `reference` | `ip/reference.sp` | IREF mirror, cascoded reference copy, DAC gate bias |
| `sense` | `ip/sense.sp` | matched Rref and Rrep with their node capacitors |
| `comparator` | `ip/comparator.sp` | preamplifier, StrongARM, SR latch |
| `trim_sar` | `rtl/trim_sar.sv` | successive-approximation trim, four clock periods per bit |
| `ditvlna` model | `model/ditvlna.va` | Verilog-A behavioural model under OpenVAF, fitted by the `model` testbench |
| `trim_sar` layout | `flow/` | the kit's stock OpenROAD flow and its checks, described in [Trim logic layout](doc/flow.md) |

Coils and transformers are lumped half-windings with every coupling, the DC resistance of the drawn length in series, a loss section that carries no DC and gives Q = 12 at 61 GHz on the differential inductance, an estimated capacitance to substrate, and the series inductance of each feed from the core's port, routes inside the core included, because the core's extraction holds capacitance only. Five planted faults in `tests/faults/` are each caught by `signoff run`. T1 wound with positive coupling fails the `s11` row. T2's primary halves coupled with the wrong sign fail `s21_band`, and they move the behavioural model's fitted gain down by 4.0 to 4.6 dB and its centre 3 to 4 GHz below the band (design note "Planted circuit fault in T2"). The outer neutralisation rows drawn to the wrong base fail the `core` bench's `q2_isolation` row, stage 1's emitter resistors left at 6.19 um (sized for the lumped winding's old 5.17 ohm) fail its `emitter_balance` row at 1.04 to 1.07 %, and a search in `rtl/trim_sar.sv` that ends one bit early fails the logic testbench.

## Ports

| Pin | Type | Description |
|---|---|---|
| INP, INN | RF in | 100 ohm differential, through on-chip 1 pF MIM DC blocks |
| OUTP, OUTN | RF out | to the mixer, 100 ohm in parallel with 30 fF, DC at VCC2 |
| VCC1, VCC2 | supply | stage 1 and stage 2 collectors, 1.2 V |
| VDD | supply | bias, DAC, regulator, replica, comparator and logic, 1.2 V |
| VSS | ground | ground and substrate |
| IREF | analog in | 50 uA sourced by the bench |
| CLK | digital in | 10 MHz trim clock |
| RST_N | digital in | active low, the search starts when it rises |
| DONE | digital out | high once the code is final |

## Open items

`signoff/pending` lists what is not built or not met. The transformers are lumped models until a later step draws them, and stability from 110 to 300 GHz waits for their solved models. The supply-order start-up, power-down, the fault flag, the manual code and the drawn bias blocks are not built. Magic's resistance extraction misplaces the npn13G2 terminals, so the core is simulated with capacitance only and the emitter wiring is held by `layout/emitter_paths.py` instead (a `tool:` row). The kit's DRC deck misses two wide metal lines too close to each other, and `layout/wide_space.py` checks them instead (a second `tool:` row). Outside CI, stage 1 misses the 5 % row in one of 100 mismatch samples, and the comparator's threshold row misses at the three fast and hot crossings. The stretch row for IIP3 is missed at tt and ff_cold. Design failures met so far, with their causes and fixes, are in `doc/notes/`, and the design review is in `doc/design_review.rst`.
