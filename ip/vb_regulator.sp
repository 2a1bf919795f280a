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
* The pull-up still sources every base current in triode, with VB about 51 mV below VDD at ss_cold
* and full code. At 325 uA it keeps Qm's emitter within 2 mV of VSET there with up to 55 uA
* of extra load on VB.
* The output device is short to keep its gate capacitance off OUT1, where it made a third pole with the nulling resistor.
xn3 VB OUT1 VSS VSS sg13_lv_nmos w=44u l=1u ng=11 as=8.96p ad=8.96p ps=52.48u pd=52.48u  ; 22 x the mirror W/L, about 300 uA
xpu VB IBIAS VDD VDD sg13_lv_pmos w=208u l=1u ng=104 as=39.82p ad=39.82p ps=249.8u pd=249.8u  ; 325 uA, base currents come out of it

* Miller compensation
xrz VB ZERO VSS rppd w=1u l=18u  ; about 5 kohm, zero near 30 MHz
xcc ZERO OUT1 cap_cmim w=30u l=30u  ; 1.3 pF, 76 degrees at ff_cold

* wire loads
xw1 VB VSS cparasitic c=50f
xw2 OUT1 VSS cparasitic c=10f
xw3 VQM VSS cparasitic c=20f
xw4 VSET VSS cparasitic c=20f
.ends vb_regulator
