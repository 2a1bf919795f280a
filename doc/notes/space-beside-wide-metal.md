# Space beside wide metal

## Cause

Rules M2.e and M3.e ask 0.24 um between two lines where one is wider than 0.39 um and they face each other over more than 1.0 um (SG13G2 Layout Rules, section 5.17, rule Mn.e). The Metal3 rail over the shared VSS rail of the resistor array is 2.14 um tall. It joins the Metal1 rail through stacks set between the Metal2 strips that cross it, which are 1.4 um wide, and it ends beside the stage 2 riser, a Metal3 line 3.5 um wide. The stacks and the rail's end stood 0.21 um from those lines, the plain minimum of Mn.b. That left six places on Metal2 and two on Metal3 too close.

The sign-off's DRC did not report them. It runs the kit's KLayout deck, which draws Mn.e as a separation check between a metal and the same metal opened by half the width, with KLayout's default shielding. The same form is used for M1.e, M1.f and Mn.f. On scratch GDS files run through the deck's `metal1` and `metaln` tables, it reports a narrow line too close to a wide one (a 0.3 um Metal2 bar 0.22 um from a 1 um bar, a 0.2 um Metal1 bar 0.21 um from a 0.5 um bar, a 1 um Metal2 bar 0.5 um from a 10.5 um bar over 11 um). It reports nothing where both lines are wide (two 1 um Metal2, Metal3 or Metal4 bars 0.22 um apart over 3 um, two 0.31 um Metal1 bars 0.21 um apart over 2 um, two 10.5 um Metal1 or Metal5 bars 0.5 um apart over 11 um). The same separation check in a KLayout script with shielding off finds the two facing edges of two 1 um Metal2 bars. The strips and the stacks at the rail are both wide, so the deck passed them.

## Fix

`rail_metal3` in `layout/resistors.py` keeps 0.24 um from the strips and the riser. The stacks lose 0.03 um on each side and keep their cuts, and the emitter path figures of `make layout` are unchanged. `layout/wide_space.py` applies M1.e, M1.f and Mn.e and Mn.f on Metal2 to Metal5 to the drawn GDS, with the kit's values and shielding off, and `make layout` fails on any place. On this tree it finds none, and `signoff run signoff/core.toml --only drc,lvs` passes. Its tests and the planted patch `tests/faults/rail_stacks_close.patch`, which puts the 0.21 um back and must give the six and two places, are in `tests/test_wide_space.py`.
