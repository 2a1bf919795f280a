# Reverse isolation of the neutralised Q2 pair

The `core` testbench simulates the core alone, so its one row must rest on something that only the drawing can change. It measures the differential reverse isolation abs(Sdd12) of the Q2 pair at 61 GHz between 50 ohm ports on B2P, B2N, C2P and C2N. B2 takes its DC from VB through ideal chokes, as through T2's secondary tap, and C2 from VCC2, as through the output coil. VB is swept first and set where stage 2 draws its 10 mA target, as the trim leaves it. Stage 1 is tied to its DC points, and the DAC is off because VB comes from the testbench.

The neutralisation dummies cancel Cbc of the pair, so the isolation falls only as far as the dummies track Cbc and the two sides' routes are equal. Any unequal coupling from a collector route to a base route shows up here first, long before it moves S21 of the macro.

## Schematic figures

From `signoff sim signoff/core.toml core --corner tt,ss_hot,ss_cold,ff_cold --schematic`, schematic with its estimated wire loads:

| Corner | VB (V) | abs(Sdd12) (dB) | abs(Sdd21) (dB) | B2 (fF) | C2 (fF) |
|---|---|---|---|---|---|
| tt | 1.014 | -41.66 | 6.97 | 54.7 | 43.0 |
| ss_hot | 0.996 | -39.22 | 3.70 | 59.5 | 47.9 |
| ss_cold | 1.064 | -40.79 | 5.40 | 58.3 | 47.2 |
| ff_cold | 1.009 | -43.87 | 9.82 | 50.1 | 38.5 |

B2 and C2 are the differential capacitances, Im(Y)/omega at each port with the other one shorted. The schematic's 22 fF estimate on each pin counts 11 fF in them, so you can compare the extraction's wiring with that share directly.

## Limit

The row `q2_isolation` asks at most -33 dB at every corner, 6 dB above the worst schematic figure. The margin was set with scratch copies of the core schematic, each run at the four corners through a scratch configuration that points `schematic` at the copy:

| Change to the schematic | abs(Sdd12), worst corner (dB) | Row |
|---|---|---|
| none | -39.2 (ss_hot) | met |
| 1 fF from C2P to B2P only | -39.8 (ss_hot) | met |
| 3 fF from C2P to B2P only | -38.0 (ff_cold) | met |
| 2 fF from each collector to its own base | -35.8 (ff_cold) | met |
| two of the ten dummies of one side removed | -35.6 (ff_cold) | met |
| 4 fF from each collector to its own base | -30.6 (ff_cold) | fails |
| every dummy of one side removed | -21.3 (tt) | fails |

Mirror symmetry alone does not protect the row, because coupling from each collector to its own base adds to Cbc on both sides alike. The routes must add as much coupling from each collector to the opposite base, within about 3 fF a side. The row fails when one side's neutralisation is lost or when about 4 fF of collector-to-base coupling per side goes uncompensated.
