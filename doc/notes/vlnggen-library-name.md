# vlnggen library name

## Cause

`ngspice vlnggen` takes its output name from the first argument that ends in `.v`. Given `rtl/trim_sar.sv`, it found none and wrote a hidden file named `.so` in `build/rtl`, so `build/rtl/trim_sar.so` was missing. Options for Verilator must also follow `--`, or ngspice parses them as its own and stops.

## Fix

The rule in `mk/rtl.mk` copies the source to `build/rtl/trim_sar.v` and runs `ngspice -n -- vlnggen ... trim_sar.v` there, which writes `build/rtl/trim_sar.so`. The rule fails when that file is not made.
