# Flow report cases

These files are written by hand in the layout of the reports and logs that `flow/run.sh` reads. The router records in `route_two.rpt` were copied from a scratch detailed-routing run of this block that stopped after its first iteration.

| Files | Known answer |
|---|---|
| `route_clean.rpt` with `route_clean.log` | 0 violations |
| `route_two.rpt` with `route_two.log` | 2 violations |
| `route_garbled.rpt`, `route_unfinished.log`, and either report against the other log | must be refused |
| `antennas_clean.log`, `antennas_three.log` | 0 and 3 nets |
| `antennas_crashed.log` | must be refused |
| `timing_hold_worse.log`, `timing_setup_worse.log` | 0.1842 ns (hold) and 0.0700 ns (setup) |
| `timing_negative_hold.log`, `timing_negative_setup.log` | -0.1250 ns and -2.5000 ns |
| `timing_untimed.log`, `timing_no_paths.log`, `timing_no_hold.log`, `timing_no_check_setup.log`, `timing_garbled.log`, `timing_unannotated.log`, `timing_no_annotation.log` | must be refused |
| `gate_clean.txt`, `gate_failing.txt` | 0 and 0, 7 and 2 |
| `gate_no_reset.txt`, `gate_garbled.txt` | must be refused |
