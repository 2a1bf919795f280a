# SalBlock between resistor bodies of unequal length

The emitter and set resistors of the core are drawn as one rppd array (`layout/resistors.py`). Every body is 5 um wide, and the columns are placed at a pitch of 5.82 um, so the gap between neighbouring bodies is 0.82 um and their SalBlocks stay 0.42 um apart.

## Cause

The first cut placed the columns at 5.36 um, where the pSD and EXTBlock of neighbours abut and their SalBlocks overlap by 0.04 um. The bodies are centred on their rows, and the three lengths (6.19, 6.25 and 6.28 um) put the ends of neighbouring bodies up to 0.045 um apart. Where a short body meets a long one, the corner of the merged SalBlock comes within 0.16 um of the neighbour's GatPoly head. The kit's KLayout DRC (`signoff run CONFIG --only drc` on a scratch configuration whose top cell places the array and labels its buses) reported 28 errors of Sal.d (SalBlock space to unrelated GatPoly, 0.20 um), all at such steps. The LVS match was not affected.

## Fix

The pitch was raised to 5.82 um for every column, so that every body keeps the same neighbours on both sides. At that gap the SalBlocks are separate (Sal.b, 0.42 um), and the pSD and EXTBlock gaps of 0.46 and 0.42 um also meet their 0.31 um rules. The array became 78.84 um wide instead of 73.32 um. DRC on the scratch top cell then reported no errors, and LVS matched.
