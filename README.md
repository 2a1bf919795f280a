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

Every figure below comes from the schematic (no layout is drawn yet), from one `signoff run signoff/ditvlna.toml` of this tree, the run that CI repeats. Corners are tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 85 C, wcs resistors, capacitors and HBTs), ss_cold (the same at 0 C) and ff_cold (ff, 1.26 V, 0 C, bcs).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 61 GHz (dB) | at least 12 | 17.66 | 12.68 | 15.55 | 21.51 |
| Gain ripple 58 to 64 GHz (dB) | at most 1.5 | 0.99 | 1.33 | 1.44 | 1.33 |
| Noise figure 58 to 64 GHz (dB) | at most 7 | 5.07 | 6.39 | 5.15 | 4.29 |
| Differential S11 58 to 64 GHz (dB) | at most -8 | -13.6 | -17.8 | -14.6 | -11.0 |
| Differential K, 1 to 110 GHz | above 1 | 46.7 | 82.3 | 60.9 | 31.2 |
| Differential abs(Delta), 1 to 110 GHz | below 1 | 0.934 | 0.931 | 0.931 | 0.938 |
| Common-mode mu, 1 to 110 GHz | above 1 | 1.37 | 1.49 | 1.38 | 1.31 |
| Stage current error after trim (%) | at most 5 | 0.50 | 0.61 | 0.52 | 0.70 |
| Transient gain at 61 GHz after self-trim (dB) | at least 12 | 17.52 | 12.54 | 15.41 | 21.35 |
| Power (mW) | at most 40 at tt | 24.35 | 23.02 | 23.05 | 25.59 |
| DAC droop at full code (%) | at most 2 | 0.43 | 0.43 | 0.53 | 0.40 |
| VB loop phase margin (deg) | at least 45 | 75.8 | 82.4 | 87.3 | 70.3 |
| VB settling after an MSB step (ns) | below 350 | 119 | 185 | 248 | 99 |
| Comparator threshold, ramp against static (LSB) | below 0.1 | 0.020 | | 0.010 | |
| CMRR at 61 GHz (dB), stretch | at least 10 | 40.6 | 36.5 | 38.6 | 43.7 |

The stage current error is read 64 clock cycles after reset release in the `top` testbench, which powers the whole macro up from zero, lets the logic and the comparator trim it, and then applies a 61 GHz tone at -40 dBm. The final codes were 33, 41, 36 and 27 at the four corners. The trim logic's own testbench and its reset test in Icarus report no failures and no unknown outputs.

![Sdd21, Sdd11 and noise figure at the four corners](doc/img/rf_corners.png)

The plot is written by `doc/plots.py` from the run folders of that `signoff run`.

### Mismatch

Ten fixed-seed mismatch samples of `top` at tt, schematic, same run:

| Stage | Mean error | Sigma | Range | Budget sigma |
|---|---|---|---|---|
| Stage 1 (two units, 1.0 mA) | -0.77 % | 2.23 % | -3.92 to +2.35 % | about 1.4 % |
| Stage 2 (twenty units, 10 mA) | +0.65 % | 0.86 % | -0.63 to +2.38 % | under 1 % |

The worst sample is 3.92 %, inside the 5 % limit, and no sample ends at code 0 or 63. Stage 1 spreads more than its budget. Its own area error (one unit a side) is the main term. The comparator offset adds more than the budget allowed: a scratch run of the comparator over ten mismatch samples with a ±4 LSB ramp, made while the bias blocks were designed at J = 0.35 mA, gave an offset sigma of about 1.4 LSB (0.7 % of the current) against the 0.35 % of the budget.

### Device and run time

One npn13G2 unit at J = 0.5 mA and VCE of 1 V (`make device`, schematic) has fT of 241 GHz, an MSG of 11.9 dB and a unilateral gain of 15.2 dB at 61 GHz at tt, and 181 GHz, 10.7 dB and 12.1 dB at ss_hot. One `top` run took 2 min 7 s alone at tt (`signoff sim signoff/ditvlna.toml top --corner tt --samples 0`), and up to 251 s in the full run, where its fourteen runs share the machine's eight cores with the other benches. The whole `signoff run` took 6 min 49 s.

## Getting started

The project needs the machine's EDA tools (ngspice 45, Verilator, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`) and `signoff`, the project's sign-off command. The Python packages (numpy, scikit-rf 2.3, scipy, pytest, matplotlib) are installed by the Makefile itself. Two commands set up and run everything on a fresh machine:

```
make main    # whole circuit at the typical corner, prints its figures
make test    # unit tests, then signoff run on every configuration in signoff/
```

Only a final line of `SIGNOFF PASS` from `signoff run` means the macro is signed off. Today the run ends in `SIGNOFF OPEN`, because the rows listed in `signoff/pending` are still open. CI prints that list.

While you work on one block, run its bench at one corner, for example `signoff sim signoff/ditvlna.toml sparam --corner tt`.

## Blocks

| Block | File | Contents |
|---|---|---|
| `ditvlna` | `ip/ditvlna.sp` | macro top: the analog top, the trim logic in d_cosim between bridges, kit buffers and clock gate |
| `ditvlna_analog` | `ip/ditvlna_analog.sp` | every analog block, DC blocks, tap resistors and bypass capacitors |
| `core` | `ip/core.sp` | RF units, Q2 neutralisation dummies, replica, Qm, emitter resistors, DAC and Rset |
| `vb_regulator` | `ip/vb_regulator.sp` | two-stage amplifier that drives VB until Qm's emitter sits at VSET |
| `xfmr_boost` | `ip/xfmr_boost.sp` | T1, emitter-to-base transformer with negative coupling |
| `xfmr_inter` | `ip/xfmr_inter.sp` | T2, interstage transformer |
| `coil_out` | `ip/coil_out.sp` | centre-tapped output coil |
| `reference` | `ip/reference.sp` | IREF mirror, cascoded reference copy, DAC gate bias |
| `sense` | `ip/sense.sp` | matched Rref and Rrep with their node capacitors |
| `comparator` | `ip/comparator.sp` | preamplifier, StrongARM, SR latch |
| `trim_sar` | `rtl/trim_sar.sv` | successive-approximation trim, four clock periods per bit |

Coils and transformers are lumped half-windings with every coupling, a series resistance for Q = 12 at 61 GHz on the differential inductance, and an estimated capacitance to substrate. A planted fault in `tests/faults/` winds T1 with positive coupling, and the `s11` row catches it.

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

`signoff/pending` lists what is not built or not met. The behavioural Verilog-A model, the OpenROAD flow of the trim logic, the drawn and extracted core, the later planted faults and the runs at the crossings of the specification's ranges are not done yet. Design failures met so far, with their causes and fixes, are in `doc/notes/`, and the design review is in `doc/design_review.rst`.
