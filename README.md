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

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one `signoff run signoff/ditvlna.toml` of this tree, the run that CI repeats, unless another run is named. Corners are tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 85 C, wcs resistors, capacitors and HBTs), ss_cold (the same at 0 C) and ff_cold (ff, 1.26 V, 0 C, bcs). Every RF node carries its estimated wire load from a floor plan of the core, and each lumped block carries the inductance of its feed (design note "RF wire loads and feed inductance").

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 58 GHz (dB) | | 20.08 | 15.69 | 18.44 | 23.95 |
| S21 at 61 GHz (dB) | at least 12 | 20.07 | 15.90 | 18.60 | 23.62 |
| S21 at 64 GHz (dB) | | 20.25 | 16.06 | 18.81 | 23.49 |
| Lowest S21, 58 to 64 GHz (dB) | at least 12 | 20.05 | 15.69 | 18.44 | 23.49 |
| Gain ripple 58 to 64 GHz (dB) | at most 1.5 | 0.21 | 0.37 | 0.37 | 0.46 |
| Noise figure 58 to 64 GHz (dB) | at most 7 | 4.65 | 5.91 | 4.84 | 3.93 |
| Differential S11 58 to 64 GHz (dB) | at most -8 | -14.0 | -17.3 | -13.9 | -11.9 |
| Differential K, 1 to 110 GHz | above 1 | 14.4 | 26.9 | 20.1 | 8.2 |
| Differential abs(Delta), 1 to 110 GHz | below 1 | 0.930 | 0.926 | 0.927 | 0.933 |
| Common-mode mu, 1 to 110 GHz | above 1 | 1.38 | 1.51 | 1.40 | 1.29 |
| Stage current error after trim (%) | at most 5 | 0.20 | 0.54 | 0.22 | 0.12 |
| Transient gain at 61 GHz after self-trim (dB) | at least 12 | 19.93 | 15.74 | 18.45 | 23.49 |
| Power (mW) | at most 40 at tt | 24.50 | 23.16 | 23.13 | 25.74 |
| DAC droop at full code (%) | at most 2 | 0.45 | 0.47 | 0.57 | 0.40 |
| Qm's emitter against VSET at full code (mV) | within 2 | 0.67 | -0.26 | -1.00 | 0.78 |
| VDD minus VB at full code (mV) | at least 50 | 165.7 | 120.3 | 51.4 | 238.1 |
| VB loop phase margin, worse of mid-scale and full code (deg) | at least 45 | 80.4 | 84.5 | 88.9 | 75.9 |
| VB settling after an MSB step (ns) | below 350 | 130 | 186 | 257 | 109 |
| Comparator threshold, ramp against static (LSB) | below 0.1 | 0.060 | | 0.030 | |
| CMRR at 61 GHz (dB), stretch | at least 10 | 36.7 | 34.1 | 34.8 | 39.7 |

The stage current error is read 64 clock cycles after reset release in the `top` testbench, which powers the whole macro up from zero, lets the logic and the comparator trim it, and then applies a 61 GHz tone at -40 dBm. The final codes were 39, 38, 35, 46 at the four corners. The trim logic's own testbench and its reset test in Icarus report no failures and no unknown outputs. The comparator row applies at tt and ss_cold, where the design review asks for it.

![Sdd21, Sdd11 and noise figure at the four corners](doc/img/rf_corners.png)

The plot is written by `doc/plots.py` from the run folders of that `signoff run`. At ss_hot the gain is flat from about 53 to 70 GHz, so the passband is centred on the band with room for the extraction to move it.

### Mismatch

Each stage's error over fixed-seed mismatch samples at tt, schematic. The ten samples are those of the `stage_current_mismatch` row in the same `signoff run`. The 100 samples come from `make mismatch`, which runs the same `top` testbench over 100 seeds and took 24 minutes on eight cores.

| Stage | Samples | Mean error | Sigma | Worst | Aim |
|---|---|---|---|---|---|
| Stage 1 (two units, 1.0 mA) | 10 | -0.41 % | 1.88 % | +3.00 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 2 (twenty units, 10 mA) | 10 | -0.09 % | 0.55 % | +0.91 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 1 | 100 | -0.01 % | 1.58 % | +3.46 % | mean at most 0.5 %, sigma at most 1.6 % |
| Stage 2 | 100 | -0.01 % | 0.80 % | -2.00 % | mean at most 0.5 %, sigma at most 1.6 % |

A sigma from ten samples is uncertain by about a quarter, so the aims are judged on the 100. Over the 100 samples the final codes lie between 17 and 49, so the search never reaches either end. Stage 1 meets its sigma aim by very little, because the areas of its own two units and of the replica alone give 1.50 %. The comparator adds 0.35 % (0.52 mV of offset sigma, 30 samples of a scratch testbench), and its offset was the term missing from the first cut's budget. The terms, their sizes and the fixes are in the design note "Trim spread over mismatch".

### Crossings

The shortest testbench of each block was run once at nine crossings of the specification's ranges, outside CI. Every row is met there except the comparator's threshold row at the three fast and hot crossings (at most 0.26 LSB against 0.1 LSB), where the self-trim still ends within 0.84 %. The figures are in `doc/crossings.md`.

### Device and run time

One npn13G2 unit at J = 0.5 mA and VCE of 1 V (`make device`, schematic) has fT of 241 GHz, an MSG of 11.9 dB and a unilateral gain of 15.2 dB at 61 GHz at tt, and 181 GHz, 10.7 dB and 12.1 dB at ss_hot. One `top` run at tt takes about 2 minutes alone, and took at most 108 s in CI's run, where its fourteen runs share the machine's eight cores with the other benches. `.ci/run` on a clean clone with an empty HOME took 363 s in all, and it prints each bench's longest run and its own wall time.

The core will be drawn with at most about 150 MOS fingers, because the extraction writes each finger as its own device. The DAC is sized for that today (141 fingers in the core), and one `top` run at tt on a netlist with every finger split took 162 s against 114 s unsplit (design note "DAC in wide fingers").

## Getting started

The project needs the machine's EDA tools (ngspice 45, Verilator, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`) and `signoff`, the project's sign-off command. The Python packages (numpy, scikit-rf 2.3, scipy, pytest, matplotlib) are installed by the Makefile itself. Two commands set up and run everything on a fresh machine:

```
make main    # whole circuit at the typical corner, prints its figures
make test    # unit tests, then signoff run on every configuration in signoff/
```

Only a final line of `SIGNOFF PASS` from `signoff run` means the macro is signed off. Today the run ends in `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are still open. CI prints that list.

While you work on one block, run its bench at one corner, for example `signoff sim signoff/ditvlna.toml sparam --corner tt`.

Two targets run records that are too long for CI. Their results are written down in the design notes and in `doc/crossings.md`:

```
make mismatch    # 100 fixed-seed mismatch samples of the self-trim at tt
make crossings   # the shortest testbench of each block at nine crossings of the ranges
```

## Blocks

| Block | File | Contents |
|---|---|---|
| `ditvlna` | `ip/ditvlna.sp` | macro top: the analog top, the trim logic in d_cosim between bridges, kit buffers and clock gate |
| `ditvlna_analog` | `ip/ditvlna_analog.sp` | the RF section and the bias blocks |
| `ditvlna_rf` | `ip/ditvlna_rf.sp` | the RF section with VB as a port: the core, T1, T2, the output coil, DC blocks, tap resistors and bypass capacitors |
| `core` | `ip/core.sp` | RF units, Q2 neutralisation dummies, replica, Qm, emitter resistors, DAC and Rset |
| `vb_regulator` | `ip/vb_regulator.sp` | two-stage amplifier that drives VB until Qm's emitter sits at VSET |
| `xfmr_boost` | `ip/xfmr_boost.sp` | T1, emitter-to-base transformer with negative coupling |
| `xfmr_inter` | `ip/xfmr_inter.sp` | T2, interstage transformer |
| `coil_out` | `ip/coil_out.sp` | centre-tapped output coil |
| `reference` | `ip/reference.sp` | IREF mirror, cascoded reference copy, DAC gate bias |
| `sense` | `ip/sense.sp` | matched Rref and Rrep with their node capacitors |
| `comparator` | `ip/comparator.sp` | preamplifier, StrongARM, SR latch |
| `trim_sar` | `rtl/trim_sar.sv` | successive-approximation trim, four clock periods per bit |

Coils and transformers are lumped half-windings with every coupling, a series resistance for Q = 12 at 61 GHz on the differential inductance, an estimated capacitance to substrate, and the series inductance of each feed from the core's port, routes inside the core included, because the core's extraction will hold capacitance only. A planted fault in `tests/faults/` winds T1 with positive coupling, and the `s11` row catches it.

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

`signoff/pending` lists what is not built or not met. The behavioural Verilog-A model, the OpenROAD flow of the trim logic, the drawn and extracted core and the later planted faults are not done yet. Until the core is drawn, every figure rests on estimated wire loads and feed inductances, and the lumped blocks will be tuned again on the extraction. Design failures met so far, with their causes and fixes, are in `doc/notes/`, and the design review is in `doc/design_review.rst`.
