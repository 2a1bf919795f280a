* VB regulator
.subckt vb_regulator VQM VSET VB IBIAS VDD VSS

* tail bias, 25 uA from the reference
xpb IBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u  ; diode for the 25 uA sink, wide for a low overdrive
xpt TAIL IBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u  ; 25 uA

* input pair
* The inputs sit near 0.17 V, so the pair is PMOS.
xp1 MIRROR VQM TAIL VDD sg13_lv_pmos w=40u l=4u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u  ; weak inversion for gm, long for gain
xp2 OUT1 VSET TAIL VDD sg13_lv_pmos w=40u l=4u ng=10 as=8.2p ad=8.2p ps=48.1u pd=48.1u
xn1 MIRROR MIRROR VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u  ; low VGS keeps the pair saturated
xn2 OUT1 MIRROR VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u

* output stage
* The pull-up still sources every base current in triode, with VB 51 to 78 mV below VDD at ss_cold.
* The output device is short to keep its gate capacitance off OUT1, where it made a third pole with the nulling resistor.
xn3 VB OUT1 VSS VSS sg13_lv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u  ; 10 x the mirror W/L, 125 uA
xpu VB IBIAS VDD VDD sg13_lv_pmos w=104u l=1u ng=52 as=20.06p ad=20.06p ps=126.1u pd=126.1u  ; 162.5 uA, base currents come out of it

* Miller compensation
xrz VB ZERO VSS rppd w=1u l=18u  ; about 5 kohm, zero near 30 MHz
xcc ZERO OUT1 cap_cmim w=30u l=30u  ; 1.3 pF, 70 degrees at ff_cold

* wire loads
xw1 VB VSS cparasitic c=50f
xw2 OUT1 VSS cparasitic c=10f
xw3 VQM VSS cparasitic c=20f
xw4 VSET VSS cparasitic c=20f
.ends vb_regulator
