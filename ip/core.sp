* ditvlna core
.subckt core E1P E1N ET1 B1P B1N C1P C1N B2P B2N C2P C2N VB VQM VSET SREP PG
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VDD VSS

* --- RF section ---
* stage 1 common-base pair
xq1p C1P B1P E1P VSS npn13G2 Nx=1  ; one unit at J sets Rin with the T1 boost
xq1n C1N B1N E1N VSS npn13G2 Nx=1  ; one unit at J sets Rin with the T1 boost

* stage 1 degeneration at the T1 emitter tap
xre1_1 ET1 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, as every group, because the T1 half-winding counts in the emitter wiring
xre1_2 ET1 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, as every group, because the T1 half-winding counts in the emitter wiring

* stage 2 common-emitter pair
xq2p1 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p2 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p3 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p4 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p5 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p6 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p7 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p8 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p9 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2p10 C2P B2P TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n1 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n2 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n3 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n4 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n5 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n6 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n7 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n8 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n9 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load
xq2n10 C2N B2N TAP2 VSS npn13G2 Nx=1  ; ten units a side, gm for the output load

* stage 2 degeneration where the emitters meet
xre2_1 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_2 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_3 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_4 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_5 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_6 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_7 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_8 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_9 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_10 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_11 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_12 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_13 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_14 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_15 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_16 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_17 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_18 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_19 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit
xre2_20 TAP2 VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit for each HBT unit

* Q2 neutralisation
* Each dummy has its base and emitter on the opposite base, so only its base-collector
* junction is left between the collector and that base, tracking Cbc of the pair.
* Eight a side for ten units: the drawn array adds about 2.5 fF of cross coupling a side,
* mostly each dummy's emitter plate beside its own collector strip.
xqdp1 C2P B2N B2N VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdp2 C2P B2N B2N VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdp3 C2P B2N B2N VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdp4 C2P B2N B2N VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdp5 C2P B2N B2N VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdp6 C2P B2N B2N VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdp7 C2P B2N B2N VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdp8 C2P B2N B2N VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdn1 C2N B2P B2P VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdn2 C2N B2P B2P VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdn3 C2N B2P B2P VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdn4 C2N B2P B2P VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdn5 C2N B2P B2P VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdn6 C2N B2P B2P VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdn7 C2N B2P B2P VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling
xqdn8 C2N B2P B2P VSS npn13G2 Nx=1  ; eight dummies against ten units, with the wiring's cross coupling

* replica
xqr1 SREP VB EREP VSS npn13G2 Nx=1  ; eight units, 0.7 % area error
xqr2 SREP VB EREP VSS npn13G2 Nx=1  ; eight units, 0.7 % area error
xqr3 SREP VB EREP VSS npn13G2 Nx=1  ; eight units, 0.7 % area error
xqr4 SREP VB EREP VSS npn13G2 Nx=1  ; eight units, 0.7 % area error
xqr5 SREP VB EREP VSS npn13G2 Nx=1  ; eight units, 0.7 % area error
xqr6 SREP VB EREP VSS npn13G2 Nx=1  ; eight units, 0.7 % area error
xqr7 SREP VB EREP VSS npn13G2 Nx=1  ; eight units, 0.7 % area error
xqr8 SREP VB EREP VSS npn13G2 Nx=1  ; eight units, 0.7 % area error
xrer_1 EREP VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, matched to the stages; the trim offsets sit in the sense pair
xrer_2 EREP VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, matched to the stages; the trim offsets sit in the sense pair
xrer_3 EREP VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, matched to the stages; the trim offsets sit in the sense pair
xrer_4 EREP VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, matched to the stages; the trim offsets sit in the sense pair
xrer_5 EREP VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, matched to the stages; the trim offsets sit in the sense pair
xrer_6 EREP VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, matched to the stages; the trim offsets sit in the sense pair
xrer_7 EREP VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, matched to the stages; the trim offsets sit in the sense pair
xrer_8 EREP VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, matched to the stages; the trim offsets sit in the sense pair

* Qm follower
xqm VDD VB VQM VSS npn13G2 Nx=1  ; one unit, emitter held at VSET by the regulator
xrem VQM VSS VSS rppd w=5u l=6.28u  ; 340 ohm unit, D = 170 mV at J

* --- bias section ---
* 6-bit DAC into Rset
* The binary cells are 2.1u/2u fingers of about 0.96 uA, one finger an LSB, and the fixed part is
* 12 um fingers, so the core stays near 140 MOS fingers once every finger is extracted on its own.
* A wide finger carries less current per um than the 1 um fingers of the PG diode, and more so at
* ss than at tt, so the fixed part is sized for the full-code VSET at ss_cold, not for 170 mV at tt.
* Fingers wider than about 14 um leave the smooth part of the model's width scaling.
xdfix VSET PG VDD VDD sg13_lv_pmos w=504u l=2u ng=42 as=97.56p ad=97.56p ps=532.3u pd=532.3u  ; fixed part, 0.871 of nominal
xdhalf VSET GHALF VDD VDD sg13_lv_pmos w=0.98u l=2u as=0.3332p ad=0.3332p ps=2.64u pd=2.64u  ; half LSB, narrow finger carries more per um
xd0 VSET G0 VDD VDD sg13_lv_pmos w=2.1u l=2u as=0.714p ad=0.714p ps=4.88u pd=4.88u  ; 1 LSB, 0.40 % of nominal
xd1 VSET G1 VDD VDD sg13_lv_pmos w=4.2u l=2u ng=2 as=1.113p ad=1.113p ps=7.36u pd=7.36u  ; 2 LSB
xd2 VSET G2 VDD VDD sg13_lv_pmos w=8.4u l=2u ng=4 as=1.911p ad=1.911p ps=12.32u pd=12.32u  ; 4 LSB
xd3 VSET G3 VDD VDD sg13_lv_pmos w=16.8u l=2u ng=8 as=3.507p ad=3.507p ps=22.24u pd=22.24u  ; 8 LSB
xd4 VSET G4 VDD VDD sg13_lv_pmos w=33.6u l=2u ng=16 as=6.699p ad=6.699p ps=42.08u pd=42.08u  ; 16 LSB
xd5 VSET G5 VDD VDD sg13_lv_pmos w=67.2u l=2u ng=32 as=13.08p ad=13.08p ps=81.76u pd=81.76u  ; 32 LSB

* gate switches, PG when the bit is 1, VDD when 0
* The switches carry gate charge only, so every one is a minimum-length 1 um device.
xinvn0 CODE0_N CODE0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinvp0 CODE0_N CODE0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsn0 PG CODE0 G0 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp0 PG CODE0_N G0 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu0 G0 CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xinvn1 CODE1_N CODE1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinvp1 CODE1_N CODE1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsn1 PG CODE1 G1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp1 PG CODE1_N G1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu1 G1 CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xinvn2 CODE2_N CODE2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinvp2 CODE2_N CODE2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsn2 PG CODE2 G2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 PG CODE2_N G2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu2 G2 CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xinvn3 CODE3_N CODE3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinvp3 CODE3_N CODE3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsn3 PG CODE3 G3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp3 PG CODE3_N G3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu3 G3 CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xinvn4 CODE4_N CODE4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinvp4 CODE4_N CODE4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsn4 PG CODE4 G4 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp4 PG CODE4_N G4 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu4 G4 CODE4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xinvn5 CODE5_N CODE5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinvp5 CODE5_N CODE5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsn5 PG CODE5 G5 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp5 PG CODE5_N G5 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpu5 G5 CODE5 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xinvnhalf HALF_N HALF VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinvphalf HALF_N HALF VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsnhalf PG HALF GHALF VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsphalf PG HALF_N GHALF VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpuhalf GHALF HALF VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Rset, two unit resistors in series for 250 uA at D
xrset1 VSET SETMID VSS rppd w=5u l=6.28u
xrset2 SETMID VSS VSS rppd w=5u l=6.28u

* --- end of bias section ---
.ends core
