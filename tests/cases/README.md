# RF post-processing cases

Every file here except this one is written by `tests/make_cases.py`. Run it from the project root to rebuild them (`python3 tests/make_cases.py`). `wrdata_example.dat` holds two rows as ngspice 45 wrote them, and the rest are synthetic, in the same column layout as `wrdata` with `wr_singlescale` and `wr_vecnames`.

| Files | Known answer |
|---|---|
| `sparam_flat.dat` | Sdd = [[0.2, 0.05], [-4, 0.1]] and Scc = [[0.5, 0.1], [0.5, 0.3]] at every point, no mode conversion. S21 12.04 dB, S11 -13.98 dB, K 2.496, abs(Delta) 0.22, common-mode mu 2.5, CMRR 18.06 dB |
| `sparam_swapped.dat` | the same with the two modes exchanged, so CMRR is -18.06 dB |
| `sparam_tilt_up.dat`, `sparam_tilt_down.dat` | abs(Sdd21) from 10 to 11.2 dB and abs(Sdd11) from -12 to -9 dB across 58 to 64 GHz, rising or falling, and worse outside the band. Ripple 1.2 dB, S11 -9 dB |
| `sparam_empty.dat`, `sparam_header_only.dat`, `sparam_truncated.dat`, `sparam_garbled.dat`, `sparam_nan.dat`, `sparam_no_s44.dat`, `sparam_no_61ghz.dat`, `sparam_short_sweep.dat` | must be refused |
| `noise_3db.dat` | vn^2 = 4 k 290 K x 100 ohm, NF 3.01 dB |
| `noise_rising.dat`, `noise_falling.dat` | F - 1 from 1 to 2 across the band, 10 outside it. NF 4.77 dB at the worst edge, 3.98 dB at 61 GHz |
| `noise_garbled.dat`, `noise_no_inoise.dat`, `noise_no_64ghz.dat` | must be refused |
| `tone_12db.dat` | 4 mV out and 2 mV EMF at 61 GHz on uneven steps, gain 12.04 dB |
| `tone_loss.dat` | 1 mV out and 4 mV EMF, gain -6.02 dB |
| `tone_harmonic_5pct.dat` | `tone_12db.dat` with a 5 % third harmonic, still 12.04 dB |
| `tone_harmonic_20pct.dat`, `tone_short.dat`, `tone_no_vsrc.dat` | must be refused |
| `core_neutral.dat` | the `core` bench's stage-2 pair as an admittance network (each pin 20 mS and 40 fF at the base, 5 mS and 30 fF at the collector, 5 fF between the bases, 3 fF between the collectors, Cbc 10 fF, 8 fF neutralising, gm 100 mS a side). abs(Sdd12) -34.47 dB, abs(Sdd21) 7.84 dB, 34 fF at B2, 27 fF at C2 |
| `core_half_neutral.dat` | the same with 4 fF neutralising. abs(Sdd12) -25.32 dB, abs(Sdd21) 7.45 dB, 32 fF at B2, 25 fF at C2 |
| `core_garbled.dat`, `core_no_61ghz.dat`, `core_no_s12.dat` | must be refused |
| `core_bias_stage1_high.dat`, `core_bias_stage2_high.dat`, `core_bias_stage1_low.dat` | the `core` bench's collector currents with the replica at 4 mA (0.5 mA a unit). Stage errors +1.0 and -0.4 %, -0.3 and +0.8 %, -1.2 and +0.4 %, so the worst magnitude is 1.0, 0.8 and 1.2 % |
| `core_bias_garbled.dat`, `core_bias_no_replica.dat`, `core_bias_two_points.dat`, `core_bias_dead_replica.dat` | must be refused |

`current_density_narrow_tap2.patch` is written by hand. It is a deliberate test bug for the current density check (`tests/test_current_density.py`): the test applies it to a copy of `layout/` in a temporary folder, draws the core there, and the check must report the TAP2 strap and drop as short.

`emitter_paths_narrow_et1_strips.patch` is written by hand. It is a deliberate test bug for the emitter wiring check (`tests/test_emitter_paths.py`): the test draws the core from a patched copy of `layout/` in a temporary folder, and the check must report stage 1 about 3 % low against the replica.
