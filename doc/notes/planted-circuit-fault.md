# Planted circuit fault in T2

The circuit fault that moves a figure of the behavioural model had to be a slip in an RF block outside the drawn core, because the core is simulated from its extraction. It also had to fail a short row of the `sparam` testbench clearly at some corner. Three slips in the lumped windings were tried, each in a scratch copy of the tree, with `signoff sim signoff/ditvlna.toml sparam --corner tt,ss_hot,ss_cold,ff_cold -j 2`. Every figure below comes from those runs, on the extracted core with the other blocks from their schematics. The clean tree gives a lowest Sdd21 across 58 to 64 GHz of 18.16, 14.36, 16.82 and 21.01 dB at tt, ss_hot, ss_cold and ff_cold.

## Attempts

1. T2 wound with the wrong coupling sign (all four primary-to-secondary couplings negated). On the lumped windings alone this only inverts the differential signal at Q2's bases, so any change in magnitude comes from coupling around T2. The gain rose by 0.6 to 1.7 dB instead of falling, and the only row that failed was `stability_k`, at 0.91 at ff_cold. That is too narrow a catch, and a fault that raises the gain does not show a slip in the gain's shape.
2. The output coil's halves coupled with +kh instead of -kh. The differential inductance of the coil drops, but the coil is small and heavily loaded by the mixer, so the lowest in-band Sdd21 fell only to 11.88 dB at ss_hot, 0.13 dB under the `s21_band` limit.
3. T2's primary halves coupled with +kh instead of -kh (`tests/faults/t2_primary_coupling.patch`). The halves are referred to the centre tap, so the physical coupling of a spiral needs a negative sign. With the wrong sign the differential primary inductance falls from 2 lp (1 + kh) to 2 lp (1 - kh), and the upper 3 dB edge of Sdd21, read from the same runs, drops from 74 to 77 GHz to 61 to 63 GHz. This fault was kept.

| Corner | Lowest Sdd21, 58 to 64 GHz (dB) | Ripple (dB) | K, lowest |
|---|---|---|---|
| tt | 13.06 | 2.38 | 0.61 |
| ss_hot | 8.80 | 2.00 | 15.4 |
| ss_cold | 11.34 | 2.13 | 5.91 |
| ff_cold | 16.51 | 3.01 | -2.77 |

The fault entry names `s21_band`, which misses by 3.2 dB at ss_hot and by 0.66 dB at ss_cold. Rows `s21`, `gain_ripple` (at every corner), `stability_k` and `stability_delta` fail as well.

## Note on T2's sense

Attempt 1 shows that the extracted core couples stage 1's collectors to stage 2's bases strongly enough to matter. With T2 reversed, Sdd21 at 61 GHz is 19.42 dB at tt against 18.18 dB, and the lowest K falls from 21.4 to 3.0 at tt. Any later change of T2's winding sense (for example, when the transformers are drawn) must be judged with the extracted core, not by symmetry.

## Shift of the behavioural model

The `model` testbench was run once with the fault applied, in a scratch copy of the tree (`signoff sim signoff/ditvlna.toml model --corner tt,ss_hot`, extracted core with the other blocks from their schematics). Its fit follows the transistors, so the model still agrees with them at 61 GHz, but every fitted figure moves.

| Figure | tt, clean | tt, fault | ss_hot, clean | ss_hot, fault |
|---|---|---|---|---|
| Sdd21 at 61 GHz, model (dB) | 18.32 | 14.31 | 14.46 | 9.90 |
| Resonator centre (GHz) | 61.66 | 57.53 | 60.28 | 57.24 |
| Loaded Q | 2.09 | 3.34 | 2.16 | 2.89 |
| Noise figure at 61 GHz (dB) | 4.43 | 5.27 | 5.83 | 6.83 |
| Two-tone IIP3 (dBm) | -10.40 | -7.54 | -8.24 | -6.01 |
| Model against transistors at 61 GHz (dB) | 0.14 | 0.13 | 0.10 | 0.07 |

The clean figures come from `signoff run signoff/ditvlna.toml` on the same tree. The fault lowers the gain that the model carries by 4.0 to 4.6 dB and moves its centre 3 to 4 GHz below the band.
