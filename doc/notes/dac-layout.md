# DAC array layout

The DAC is drawn by `layout/dac.py` as five rows of 21 vertical PMOS fingers at L = 2 um and a pitch of 2.38 um. A fixed row of 12 um fingers sits at the top and one at the bottom, and the 63 binary fingers of 2.1 um fill the three rows between them. Every bit is placed in pairs that are point-symmetric about the centre of the middle row, and bit 0 takes the centre slot, so every bit and the fixed part share one centroid. The half-LSB finger sits outside the array beside the middle row. Each row has one dummy finger at each end, with gate, source and drain on VDD.

Sources and drains alternate along each row and line up from row to row, so every drain column joins VSET on Metal2 and every source column joins VDD. The gates run on GatPoly to Metal1 tracks beside their row and leave on the right side, where a Metal2 channel carries them down to the seven switch cells under the array.

A scratch top cell `dac_t` places the part and labels its pads, and a scratch configuration lists it with the bias section's MOS devices of the core as its schematic. On it, `signoff run build/scratch_dac/cfg.toml --only drc` reports no DRC error, and `signoff extract build/scratch_dac/cfg.toml dac_t` matches uniquely. The extraction holds 151 MOS devices: the 141 of the schematic and the 10 end dummies. The cell is 69.0 x 75.7 um.

## Cause

The first drawing failed DRC on the latch-up rule LU.a, because the only NWell tie was a strip on the left side, and the middle of the 55 um wide rows lay more than 20 um from it. The same drawing had the binary rows 7.0 um and 4.1 um apart. The pairs split between the outer rows then had their centroid 1.45 um away from that of the pairs and the centre finger in the middle row, so the bits no longer shared one centroid. DRC does not see this.

## Fix

NWell tie strips (ntap1, 1 um high) now run across the array above the top fixed row, below the bottom fixed row and in the gap between the middle and bottom binary rows, and every VDD column contacts them. Both gaps between binary rows are 4.9 um, and both gaps between a fixed row and the binary rows are 4.3 um, so the array is symmetric about the middle row. The strips stand in for full dummy rows above and below, which would have added about 46 simulated devices.
