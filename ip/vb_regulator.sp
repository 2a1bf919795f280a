* VB regulator
.subckt vb_regulator VQM VSET VB IBIAS VDD VSS

* tail bias, 25 uA from the reference
xpb IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u  ; diode for the 25 uA sink
xpt TAIL IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u  ; 25 uA

* input pair
* The inputs sit near 0.17 V, so the pair is PMOS.
xp1 MIRROR VQM TAIL VDD sg13_lv_pmos w=40u l=4u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u  ; weak inversion for gm, long for gain
xp2 OUT1 VSET TAIL VDD sg13_lv_pmos w=40u l=4u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
xn1 MIRROR MIRROR VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u  ; low VGS keeps the pair saturated
xn2 OUT1 MIRROR VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u

* output stage
* The pull-up still sources every base current in triode, with VB 60 to 90 mV below VDD at ss_cold.
xn3 VB OUT1 VSS VSS sg13_lv_nmos w=80u l=4u ng=20 as=15.8p ad=15.8p ps=91.9u pd=91.9u  ; 10 x the mirror, 125 uA
xpu VB IBIAS VDD VDD sg13_lv_pmos w=24u l=1u ng=12 as=4.86p ad=4.86p ps=30.86u pd=30.86u  ; 150 uA, base currents come out of it

* Miller compensation
xrz VB ZERO VSS rppd w=1u l=18u  ; about 5 kohm, zero near 20 MHz
xcc ZERO OUT1 cap_cmim w=32u l=32u  ; 1.5 pF, 62 degrees at ff_cold

* wire loads
xw1 VB VSS cparasitic c=50f
xw2 OUT1 VSS cparasitic c=10f
xw3 VQM VSS cparasitic c=20f
xw4 VSET VSS cparasitic c=20f
.ends vb_regulator
