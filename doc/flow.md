# Trim logic layout

The successive-approximation logic `trim_sar` is placed and routed by the stock OpenROAD flow of the ihp-sg13g2 platform (`$FLOW_HOME`), with the settings in `flow/config.mk` and the constraints in `flow/trim_sar.sdc`. The flow reads `rtl/trim_sar.sv` through Yosys's slang front end, repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and writes the routed block with its netlist and its OpenRCX extraction. `flow/run.sh` then judges that result and prints the figures of the `flow` bench.

![Routed trim logic](img/trim_sar_layout.png)

## Running it

You run the flow and its checks in one of two ways:

```
make flow                                                         # into build/flow
signoff sim signoff/ditvlna.toml flow --corner tt --out build/runs/flow -j 2
```

`make flow-plot` draws the picture above from `build/flow`. The flow uses `NUM_CORES` threads (2 unless you set it), and `OR_SEED = 1` fixes the detailed router, so two runs give the same figures.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `CORNERS` | slow fast, from the kit's Liberty | the platform's own copy is an older revision (0.1.3 against 0.1.4), so the flow repairs on the files that the checks read |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.2 ns | the flow repairs without the 5 % derate |
| `DIE_AREA`, `CORE_AREA` | 145 x 150 um, core from (20, 20) | the power ring needs a core of at least 100 um and 20 um around it |
| `PLACE_DENSITY` | 0.3 | about a hundred cells in the core |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | the kit's Liberty limits fanout to 8, clock nets too |
| `MAKE_TRACKS` | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 | with the tracks above |
| `FILL_CELLS` | `sg13g2_fill_1`, `sg13g2_fill_2` | no decap cells |

## Constraints

The clock `clk` has a period of 100 ns, and every register steps on its falling edge. The inputs are driven by `sg13g2_buf_1` and the clock by `sg13g2_buf_2`, and each output carries 5 fF, as the buffers in the macro's top present them.

| Port | Delay against the rising edge of `clk` | What it models |
|---|---|---|
| `dec` | 0.5 to 20 ns | the comparator's SR latch, which changes after the comparator's rising clock edge, with time for a slow decision near the threshold |
| `rst_n` | 10 to 25 ns | release of the asynchronous reset well before the falling edge that starts the search, as the testbenches release it |
| `code[5:0]`, `half`, `done` | 0 to 10 ns | the kit buffers into the DAC switches and the DONE pin, settled by the next rising edge |
| `cmp_en` | 0 to 5 ns | the clock gate's latch, open while `clk` is low, which closes on the rising edge |

Note that the macro's user must release RST_N inside that window, because the logic has no reset synchroniser.

## Checks

`flow/run.sh` runs the flow into its work folder and then makes these checks on the final design (`6_final.odb`):

| Figure | How it is found |
|---|---|
| `violations` | violations listed in the detailed router's DRC report (which must agree with the last count in the router's log), plus the nets that `check_antennas` finds |
| `slack_slow_ns`, `slack_fast_ns` | the smaller of the worst setup and hold slack, recovery and removal included, in one OpenROAD session with only that corner's Liberty loaded, clocks propagated, `set_timing_derate -early 0.95` and `-late 1.05`, on the flow's OpenRCX extraction (`6_final.spef`) |
| `gate_failures`, `gate_reset_unknowns` | the logic testbench and the reset test (`benches/logic.sh`) in Icarus on the routed netlist `6_final.v` with the kit's cell models |

A timing session counts as failed when `check_setup` reports an unconstrained or unclocked point or when any driver lacks extracted parasitics. The script exits non-zero when a step fails or a report is missing, and it prints only the figures on its standard output.

## Results

From `signoff sim signoff/ditvlna.toml flow --corner tt --out build/runs/flow -j 2` (the bench has no analog corner, so tt only names the run):

| Figure | Value | Limit |
|---|---|---|
| Routing, DRC and antenna violations | 0 | at most 0 |
| Worst slack at the slow corner, 5 % derate (ns) | 0.447 (hold) | at least 0 |
| Worst slack at the fast corner, 5 % derate (ns) | 0.188 (hold) | at least 0 |
| Logic testbench failures on the routed netlist | 0 | at most 0 |
| Unknown outputs after reset on the routed netlist | 0 | at most 0 |

The worst setup slack is 24.2 ns at the slow corner and 24.7 ns at the fast one, both on the reset recovery check from the 25 ns release budget. The worst hold paths run from a code register through its own next-state logic back to itself. The block holds 99 cells without fill (14 flip-flops, 45 multi-input gates, 5 inverters, 14 clock inverters, 3 clock buffers and 18 buffers added by timing repair) with 1433 um2 of cell area, in a core of 104.64 x 105.84 um. The whole bench took 52 s on two threads.

## Limits of the checks

- Both corners are timed on one extraction, made with the platform's single OpenRCX rule set, so neither corner has its own minimum or maximum RC.
- Icarus ignores the cell models' specify blocks, so the gate-level runs check the routed netlist's function and reset, not its delays.
- The platform's minimal KLayout deck reports 15 errors on the final GDS of `make flow`, when you run the flow's `drc` target in `build/flow` (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/../../flow/config.mk WORK_HOME=$PWD drc`). Every one of them is a density or fill rule (M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, AFil.g/g1, AFil.g2/g3, GFil.g, TM1.c/d and TM2.c/d), which the chip's fill must meet, so they are not counted in `violations`. A scratch run with `USE_FILL = 1` cleared only the two TopMetal rules.
