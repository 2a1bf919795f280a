# Trim code at time zero

## Cause

Verilator simulates two states, and every register starts at 0. When RST_N is held low from time zero, the d_cosim instance never sees a falling edge on reset, so the asynchronous reset branch of `trim_sar` did not run until the first falling CLK edge. Until then the code pins sat at 000000 instead of mid-scale. In the stand-in deck at tt (`tests/cases/top_logic_standin.sp`, library built without the fix), CODE5 was 0 V at 40 ns and rose only at 101 ns, on the first falling clock edge.

The Icarus bench showed the same hazard in four states. With reset low from its declaration, the comparator enable stayed unknown until the first falling edge, and the gated clock made an edge at 50 ns.

## Fix

The Verilator build passes `--x-initial-edge`, so a reset that starts low counts as a falling edge on the first evaluation. In the same deck CODE5 now rises at 0.43 ns. The testbenches drive RST_N low from an initial block at time zero, which is an edge from unknown to 0, and the reset test checks that no output bit is unknown from then on.
