Design review
=============

The plan was reviewed before design work by working concrete cases through it at the typical corner, at the corners and at the ends of the supply and temperature ranges. Every fault below was shown with a failing case. The plan was changed by each fix and read once more, which found R10 to R12. The table gives the case, its severity, the fix, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every npn13G2 instance has 10 % sigma of area whatever its Nx. With one shared VB and no degeneration, a two-unit stage 1 sits 12 % sigma from the replica, so ten mismatch samples almost never all pass.
     - serious
     - Every unit group drops the same D across a kit resistor in its emitter path. The RF pairs take it at common-mode taps, so the signal never sees it.
     - Row ``stage_current_mismatch`` (ten samples of ``top``), which prints each stage's error.
   * - R2
     - A 6-bit DAC that had to span the whole reference spread had an LSB of 4.5 % at the top of its range, and the truncating search left the current up to 7 % off.
     - serious
     - The DAC's unit is a copy of IREF, so only HBT residues are trimmed and the LSB is 0.5 %. A half-LSB cell switched on with DONE centres the result.
     - Row ``stage_current`` at every corner. ``top`` prints ``trim_code`` and flags 0 or 63 as ``trim_code_edge``.
   * - R3
     - StrongARM kickback of about 90 fC recovering through 250 ohm on one sense node and 2 kohm on the other moved the sensed difference by half the 100 mV drop, so the trim ended high.
     - serious
     - Both sense nodes present equal impedance and carry capacitance, and a resistively loaded preamplifier takes the kickback.
     - ``comparator`` bench: threshold from a slow ramp against the static one, within 0.1 LSB at tt and ss_cold.
   * - R4
     - An MSB switch kicked the PMOS gate line, which took 70 to 90 ns to return within 1/4 LSB, longer than the 50 ns before the next decision.
     - serious
     - Four clock periods per bit (350 ns of settling), and the comparator is clocked only on the decision edge.
     - ``dac`` bench prints ``settle_ns`` after an MSB step at every corner. Row ``stage_current``.
   * - R5
     - The input match left out re and high-injection gm, so Rin came out at 72 to 98 ohm and Q1 alone gave 6.1 to 6.8 dB of noise figure at ss_hot.
     - serious
     - J of 0.35 mA per unit with a boost of about 2, sized on the kit's model.
     - Rows ``noise_figure`` and ``s11`` at every corner.
   * - R6
     - The T1 half-winding resistance (3 to 13 ohm) carried Q1's current, so stage 1 ran 7 to 15 % below a grounded-emitter replica.
     - serious
     - The winding resistance counts in the stage 1 degeneration, and every group drops the same D.
     - Row ``stage_current`` at every corner, with each stage's error printed.
   * - R7
     - Q2's input capacitance grows about 14 % at ss_cold, which moved a loaded-Q 4.6 interstage tank from 61 to 57.8 GHz and left 2.7 dB of ripple.
     - serious
     - The interstage loaded Q is held near 3 by a kit resistor across the T2 secondary, and a fixed MIM capacitor carries part of the tank.
     - Row ``gain_ripple`` at every corner.
   * - R8
     - A whole-circuit transient at 0.25 ps steps over 7.5 us was 3e7 points, hours for each of the 14 ``top`` runs.
     - serious
     - Fine steps only in the last nanosecond of the tone, and the comparator clock stops after DONE.
     - ``.ci/run`` prints its wall time and each bench's; the README records the ``top`` run time.
   * - R9
     - One unit at J has an MSG of 9.7 dB at hbt wcs and 85 C, so two plain stages after Q = 12 windings left S21 near or under 12 dB at ss_hot.
     - serious
     - The Q2 pair is neutralised by dummy units whose base-collector junctions track its Cbc.
     - ``device`` bench prints fT, MSG and U of one unit at J. Row ``s21`` at every corner.
   * - R10
     - With D inside VB, a PMOS DAC sourcing into Qm at VBE + D kept 0.07 V of VSD at 1.14 V and 0 C and lost about 5 % of its current.
     - serious
     - The DAC sources into Rset, a resistor matched to the emitter resistors, and a two-stage regulator drives VB until Qm's emitter sits at VSET.
     - Rows ``dac_regulation`` and ``bias_loop_stability`` at every corner, and ``settle_ns`` in the ``dac`` bench.
   * - R11
     - At D = 130 mV and J = 0.5 mA the trim sigma reached 2.2 %, and an uncascoded reference copy added 0.55 % sigma and 0.7 % offset.
     - serious
     - J and D are pinned (0.35 mA, 170 mV), the replica has eight units, the preamplifier pair is sized for 0.5 mV sigma and the reference copy is cascoded.
     - Row ``stage_current_mismatch``, with each stage's error over the ten samples in the README.
   * - R12
     - 63 steps of 0.5 % above a 0.85 fixed part end at 1.165, not at the stated 1.2.
     - minor
     - The range is stated as at least 0.88 to 1.12 with an LSB of at most 0.5 %.
     - ``top`` prints ``trim_code``; a code of 0 or 63 is a miss.
   * - R13
     - At J = 0.35 mA the macro gave 9.4 dB of S21 at ss_hot against 12 dB, after four tuning attempts (design note "S21 at ss_hot"). The loss comes from fT (155 GHz per unit at hbt wcs and 85 C) and from gm at a fixed current when hot.
     - serious
     - J rises to 0.5 mA with D kept at 170 mV (340 ohm unit resistor), which the R9 fix allowed. The same cases were worked through again on the schematic: VB stays 51.4 mV below VDD at ss_cold and full code (50 mV needed), the area factor becomes 0.19 so stage 1 carries about 1.35 % sigma, the DAC span is 0.872 to 1.122 with a 0.40 % LSB, and power at tt is 24.4 mW.
     - Rows ``s21``, ``function`` and ``stage_current_mismatch`` at every corner, ``dac_regulation`` and ``bias_loop_stability``.
