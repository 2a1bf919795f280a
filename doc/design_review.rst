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

Review of the first circuit
---------------------------

R14 to R23 came from a review of the first circuit as it landed and of the plan for the drawn core. Each fault was shown with a failing case, and the plan was changed by its fix. The figures in the fixes come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - At ss_hot (code 41) Sdd21 was 13.19, 12.68 and 11.86 dB at 58, 61 and 64 GHz, peaking at 57.5 GHz. 3 fF more at C1 moved the peak to 55.75 GHz and gave 1.63 dB of ripple, and 5 fF more at B2 left 12.19 dB of S21. The wire loads were 3 to 6 fF on nets that join up to 20 HBT terminals, and none at B1.
     - serious
     - Wire loads come from a floor plan of the core (E1 7 fF, B1 5 fF, C1 8 fF, B2 and C2 22 fF), and each lumped block carries the inductance of its feed and of the route inside the core (20 to 55 pH). The blocks were tuned again over the four corners. T2 is now loosely coupled (k about 0.39) with a lighter 877 ohm interstage shunt, which keeps the gain flat where the R7 fix relied on a loaded Q near 3.
     - Rows ``s21``, ``gain_ripple`` and own row ``s21_band`` (lowest Sdd21 from 58 to 64 GHz, at least 12 dB) at every corner.
   * - R15
     - Over ten samples stage 1 ended at -3.92 to +2.35 % (sigma 2.23 %) against 1.35 % for its area, and the comparator offset was about 0.7 % against 0.35 %. Ten samples then all pass about 70 % of the time, and the extracted netlist will draw new samples from the same seeds.
     - medium
     - The missing term was the comparator. On the same seeds its decisions moved the code by up to 5 LSB against a comparator-free search, an offset sigma of about 0.77 % of the current. Larger preamplifier, StrongARM and latch devices, with preamplifier loads that keep it saturated at the fast and hot crossings, bring it to 0.35 %. The T1 emitter half-winding and feed (about 5.5 ohm) no longer run stage 1 low, because its emitter resistors are that much shorter, and the replica's resistors are 0.5 % short to take out the reference copy's offset, the replica's lower VCE and stage 2's base-current drop.
     - Row ``stage_current_mismatch``; ``make mismatch`` runs 100 samples outside CI, and the README gives each stage's mean, sigma and worst.
   * - R16
     - ``dac_regulation`` measures the DAC cells, which keep about 0.9 V across them, so it could not fail. At ss_cold and full code VB sat 51.4 mV below VDD, the loop collapsed with about 60 uA more load on VB, and the phase margin was measured at mid-scale only.
     - medium
     - The ``dac`` bench prints Qm's emitter against VSET and VB against VDD at full code, and the phase margin at mid-scale and at full code. The regulator's pull-up is doubled, so 60 uA of extra load on VB at ss_cold moves Qm's emitter by about 2 mV instead of 8.6 mV.
     - Own rows ``vb_regulation`` and ``vb_headroom`` at every corner; ``bias_loop_stability`` takes the worse of the two codes.
   * - R17
     - The ``dac`` bench carried a copy of the RF section, so a change to a tap resistor or bypass would leave its loop gain describing another circuit.
     - minor
     - The RF section is its own included level, ``ditvlna_rf`` with VB as a port, used by the analog top and by the ``dac`` bench.
     - Row ``bias_loop_stability``.
   * - R18
     - The extraction writes each MOS finger as its own device. With the DAC's 567 fingers split, one ``top`` run at tt did not finish in 10 minutes, and fourteen such runs would pass CI's 30 minutes.
     - serious
     - The DAC's fixed part is drawn as 42 fingers of 12 um and the binary cells as 63 unit fingers of 2.1 um, so the core holds 141 MOS fingers. With every finger split, one ``top`` run at tt took 162 s against 114 s unsplit, run side by side on a shared machine.
     - ``.ci/run`` prints each bench's longest run and CI's wall time.
   * - R19
     - Every tuning attempt lost 5.0 to 5.2 dB of S21 from tt to ss_hot, so the old aim of 16 dB at tt gave about 11 dB there, and holding 1.2 dB of ripple cost 0.9 dB at ss_hot.
     - medium
     - The aims are set where the rows bind: at least 12.5 dB at 61 GHz and 12 dB across the band at ss_hot, and a ripple of at most 1.4 dB at every corner.
     - Rows ``s21``, ``gain_ripple`` and ``s21_band``.
   * - R20
     - The extraction holds capacitance only. With P and N in mirror halves, Q2's emitter groups would sit 7 to 13 um from the virtual ground (3.5 to 7 pH a side), which loads the interstage by 105 to 190 ohm against its 474 ohm shunt, and a C1 route across the array adds about 45 pH to T2's primary half.
     - serious
     - Q2's P and N units are interleaved on a shared emitter plane with Q1 at the centre, and each lumped block carries the estimated inductance of its feed from the core.
     - Rows ``s21``, ``gain_ripple`` and ``s11`` with the feed inductances in place, on the extracted core. The drawn routes agree with the feed estimates (design note "Core layout").
   * - R21
     - With Q1 at the T1 edge, about three rows from the replica's centroid, Q2's 10 mW would leave it about 0.4 K cooler, about 0.3 % of current after degeneration, which simulation cannot show.
     - medium
     - Q1 and Qm sit at the centre of the Q2 block and the replica is placed symmetric about the same centre.
     - ``layout/hbts.py`` and the layout picture in the README, which gives the centroids: Q2's two phases, the replica and the Q1 pair share the array's centre.
   * - R22
     - After the trim each stage carries the replica's unit current times Re of the replica over Re of the stage, so matching rests on those resistors, not on Rset, which only sets the DAC's range.
     - minor
     - Each group's emitter resistors are placed common-centroid with the replica's.
     - ``layout/resistors.py`` (every group common-centroid on one point) and row ``stage_current_mismatch`` on the extracted core.
   * - R23
     - The kit's ``cparasitic`` scales by 1.1 at cap wcs and the extraction's capacitors do not, so at ss_hot the extraction carries 0.8 to 1.6 fF less than the tuned estimates.
     - minor
     - The lumped blocks were tuned again on the extraction, and a 15 ohm resistor behind T2's secondary-tap bypass damps stage 2's common mode (design note "S21 at ss_hot", section "Retune on the extracted core").
     - Rows ``s21`` and ``gain_ripple`` on the extracted core.

Review of the signed-off macro
------------------------------

The macro as signed off on the extracted core was read again against the SG13G2 Process Specification's current limits, with its benches swept beyond the specification's range and with a supply impedance, and the plan for the drawn passives and the modes was then reviewed on paper. R24 to R36 are the faults shown. The drawn passives (R27, R29, R31 to R33) and the modes with the drawn bias blocks (R30, R34, R35) are not built yet, so their fixes below are plans, and each stands in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - Stage 2's DC path broke the process specification's current limits (section 2.15, 11 years at 105 C). Each C2 port stack carried 5 mA through one TopVia1 cut (limit 1.4 mA) and four Via4 cuts (1.6 mA), each C2 track 2.5 mA on 0.7 um of Metal3 (1.4 mA) through three Via3 cuts (1.2 mA), and the TAP2 strap 10 mA on 4 um of Metal4 (8 mA). The TAP2 drop had 27 Via3 cuts for 10 mA, with no margin.
     - serious
     - Every DC path of the core is sized for the section's limits with at least 20 % margin over the highest stage current that the trim allows. The C2 port stacks have 6 TopVia1 and 18 Via4 cuts, the C2 tracks taper to 1.6 um with 9 Via3 cuts onto their straps, the TAP2 strap is 6.4 um wide and its drop has 45 Via3 cuts. The check below also found single Via2 cuts under the collector stubs, the VSS port on a 1.5 um bus and the resistor array's VSS rail short, and each was widened.
     - ``layout/current_density.py``, which ``make layout`` runs: each high-current place of the drawn GDS (width across a wire, or cuts in a box) against its current and the section's limit. Its test plants a narrow TAP2 strap, which must fail (design note "Core current density").
   * - R25
     - The extraction held capacitance only. From the specification's sheet and via resistances, the TAP2 strap and drop drop about 11 mV at 10 mA, the ET1 stack 6.7 mV at 1 mA and the row via stacks 3 mV, against D = 170 mV. The trim takes out only what the replica's own path shares, so a stage could sit 1 to 3 % off target while every row passed.
     - serious
     - Magic's resistance extraction misplaces every npn13G2 terminal, so it cannot serve (``signoff/pending``, ``emitter_wiring_extraction``). Each group's wiring was estimated from the drawn geometry, and the paths were redrawn so that each unit's wiring is the same in every group: 31.5, 32.6 and 32.3 ohm a unit for stage 1, stage 2 and the replica at the specification's target sheet and cut resistances, from 65.2, 41.8 and 53.9 ohm. Qm's path to the point that the regulator senses carries the same, so the wiring does not move the trim code. Every group's emitter resistors are now 340 ohm, and the trim's small offsets moved into the sense pair (design note "Emitter wiring resistance").
     - Own row ``emitter_balance`` on the ``core`` bench (each stage against the replica's unit current at one VB, within 0.5 % at every corner) with a planted fault of stage 1's old resistor length. On the capacitance-only extraction it sees the resistor match, not the wiring, so ``layout/emitter_paths.py``, which ``make layout`` runs, reads each group's path from the drawn GDS and fails beyond 0.5 % against the replica or 4 codes of trim shift from Qm's path. Its test plants narrow ET1 strips.
   * - R26
     - Each lumped winding set its series resistance from Q = 12 at 61 GHz, so it carried its RF loss at DC. T1's emitter half-winding and feed carried 5.17 ohm where a drawn TopMetal2 winding has about 0.3 ohm, and stage 1's emitter resistors were shortened to absorb it. With drawn windings stage 1 would rise by about 1.2 %, and parts beyond 5 % would rise from about 0.4 % to about 2 % (an estimate).
     - medium
     - Each lumped half-winding and feed carries the DC resistance of its estimated drawn length on TopMetal2 (0.3 ohm for T1's emitter half with its feed), and the rest of its Q = 12 loss sits in a resistor across an inductor of equal reactance at 61 GHz, which carries no DC. Q at 61 GHz is unchanged, and it rises to 16.6 at 150 GHz. Stage 1's emitter resistors are back at 340 ohm (design note "Lumped windings' DC resistance").
     - Rows ``stage_current`` and ``stage_current_mismatch``; ``top`` prints each stage's error.
   * - R27
     - With the ff_cold deck swept to 300 GHz, abs(Sdd11) was 1.014 at 149.6 GHz and 1.029 at 158.5 GHz (K -9.8, mu -1.01), so a reactive source there, such as a pad or a balun, could make the input oscillate. The lumped windings have no capacitance between turns and no self-resonance, so the figure needs the solved passives.
     - serious
     - Planned with the drawn coils: stability is judged to 300 GHz on the fitted passives, and the input is damped where it needs it (for example in the T1 base feed). Not built yet.
     - Own rows, planned: differential K above 1 and common-mode mu above 1 from 110 to 300 GHz at every corner. Listed in ``signoff/pending``.
   * - R28
     - The RF supplies had no local decoupling. With 0.5 nH and 0.3 ohm on VCC1 and VCC2 at ff_cold, differential K was unchanged, but common-mode mu fell from 1.31 to 1.07 at 47 GHz and abs(Scc22) rose from 0.77 to 0.93, because T2's primary tap and the output coil's tap reach their pins through the chip's grid.
     - medium
     - 2.4 pF of MIM decoupling in series with 11 ohm from VCC1 and from VCC2 to VSS, on the supply side of T2's primary-tap and the output coil's tap resistors, so those resistors still damp the common mode. With the supply network common-mode mu is at least 1.28 at ff_cold (design note "RF supply decoupling").
     - The ``sparam``, ``noise`` and ``top`` testbenches feed every supply pin through 0.5 nH and 0.3 ohm, so rows ``stability_k``, ``stability_delta`` and ``stability_cm`` and every RF row see the supply network.
   * - R29
     - Every RF figure rests on assumed passives: T1's coupling of 0.796, T2's 0.446, Q = 12 and the feed inductances are estimates, and the drawn transformers checked against the lumped models are the last part of the specification not built.
     - serious
     - Planned: ``layout/coils.py`` draws T1, T2 and the output coil, EMerge solves them over the process specification's stack, a committed generator fits the lumped blocks to the solves, and the circuit is tuned again on the fitted blocks. Not built yet.
     - A CI test of each lumped block against its solve, and every binding row on the fitted blocks. Listed in ``signoff/pending`` as ``transformer_layout``.
   * - R30
     - With VCC1 and VCC2 arriving 3 us after VDD, the RF units' base-collector junctions load VB to 0.757 V while the first four bits are decided, the search ends on code 60, and both stages sit 8 % high once the supplies arrive. Nothing holds the search or reports the fault.
     - medium
     - Planned with the start-up modes: a supply-good detector on VDD, VCC1 and VCC2 holds the search and starts it again when a supply drops out. Not built yet.
     - A start-up row, planned: RF supplies 3 us late against VDD, trim error within 5 % at every corner. Listed in ``signoff/pending``.
   * - R31
     - The feed inductance of each lumped block also counts the route inside the core (about 30 of T1's 55 pH, and the C1 route across the array in T2's 45 pH primary feed), which a solve of the drawn coil cannot see. A lumped block fitted with them would sit 13 to over 20 % off its solve, and one that dropped them would detune C1 about as much as the 3 fF that broke the ripple in R14.
     - serious
     - Planned with the drawn coils: the routes inside the core become their own elements in ``ditvlna_rf``, estimated from the drawn core's route lengths, and only the solved part is fitted and compared. Not built yet.
     - The comparison test on the solved part alone, and rows ``s21``, ``gain_ripple`` and ``s21_band``.
   * - R32
     - A test of 10 % on each winding lets T1's coupling run from 0.716 to 0.876, which moves the leakage inductance by a factor of two, and a test on impedance magnitude cannot see loss: a resistor across each half-winding sized for Q = 12 at 61 GHz gives Q = 4.9 at 150 GHz where a series resistor gives 29.5, while abs(Z) differs by 2 %.
     - serious
     - Planned: inductances within 3 %, each coupling within 0.02, Q at 61 GHz within 10 %, and the real and imaginary parts of each port impedance each within 10 % from 1 to 300 GHz (S-parameters above 0.8 of the first self-resonance). The RF loss follows frequency in elements that carry no DC. Not built yet.
     - The comparison test in CI against the committed solve figures.
   * - R33
     - Metal walls 150 um from a 100 um coil over 750 um of silicon make a box with modes near 120 and 155 GHz, each with a Q near 50 in the lossy silicon, which the solve would show as false resonances where stability is judged.
     - serious
     - Planned: absorbing boundaries on the sides and top, checked by moving them. Not built yet.
     - ``make em`` records the check for each block.
   * - R34
     - The IREF node carries about 65 pF of mirror gates, which 50 uA charges in about 0.85 us, but the MSB decision comes 0.35 to 0.45 us after a release from power-down or from a supply-good detector. At ff_cold a wrong MSB caps the code at 31, about 6 % low.
     - serious
     - Planned with the power-down mode: the search is held for a fixed count of clock cycles after the supplies become good and after PD falls, long enough at the slowest corner. Not built yet.
     - A power-down row, planned: trim within 5 % after PD falls, at every corner. Listed in ``signoff/pending``.
   * - R35
     - Extracting the bias blocks finger by finger would add about 789 MOS devices, and 567 split fingers once pushed one ``top`` run past 10 minutes. The modes add about twelve whole-circuit runs, which would take CI past 30 minutes on 8 cores.
     - serious
     - Planned with the drawn bias blocks: wide fingers so the whole extraction stays near 300 MOS devices, one ``top`` timed on a finger-split netlist before drawing, and the start-up and power-down cases in a short testbench that ends at DONE. ``make em`` runs two solves side by side. Not built yet.
     - ``.ci/run`` prints each bench's longest run and its wall time.
   * - R36
     - IREF sourced before VDD lifts the pin above the mirror's rating, and an early reset release leaves the code high at ss_cold, beyond 5 %.
     - medium
     - The datasheet requires IREF no earlier than VDD.
     - None. The datasheet excludes it.
