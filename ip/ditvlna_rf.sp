* ditvlna RF section
.subckt ditvlna_rf INP INN OUTP OUTN VCC1 VCC2 VB VQM VSET SREP PG
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VDD VSS

* RF units, replica, Qm and DAC
xcore E1P E1N ET1 B1P B1N C1P C1N B2P B2N OUTP OUTN VB VQM VSET SREP PG
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 HALF VDD VSS core

* input DC blocks
xcinp INP E1P cap_cmim w=26u l=26u  ; 1 pF, 2.6 ohm at 61 GHz
xcinn INN E1N cap_cmim w=26u l=26u  ; 1 pF, 2.6 ohm at 61 GHz
xwe1p E1P VSS cparasitic c=15f  ; bottom plate and feed
xwe1n E1N VSS cparasitic c=15f  ; bottom plate and feed

* T1 gm boost
xt1 E1P E1N ET1 B1P B1N BT1 VSS xfmr_boost
xrbt1 BT1 VB VSS rsil w=2u l=13u  ; 50 ohm, damps common mode, 0.1 mV of base current drop
xcbt1 BT1 VSS cap_cmim w=36u l=36u  ; 2 pF base-tap bypass

* T2 interstage
xt2 C1P C1N PT2 B2P B2N ST2 VSS xfmr_inter
xrpt2 PT2 VCC1 VSS rsil w=10u l=17.3u  ; 13 ohm, damps common mode at 13 mV drop, 29 contacts carry 8.7 mA
xcdt2 VCC1 DT2 cap_cmim w=40u l=40u  ; 2.4 pF local decoupling behind the tap resistor
xrdt2 DT2 VSS VSS rsil w=4u l=5u  ; 11 ohm, damps the decoupling against the supply pin's inductance
xrst2 ST2 VB VSS rsil w=2u l=13u  ; 50 ohm, damps common mode, 0.7 mV of base current drop
xrdst2 ST2 SD2 VSS rsil w=2u l=3u  ; 15 ohm, damps stage 2's common mode near 73 GHz, where TAP2's wiring shorts the emitter resistors
xcst2 SD2 VSS cap_cmim w=36u l=36u  ; 2 pF base-tap bypass
xrsh B2P B2N VSS rppd w=1u l=4.92u  ; 1.33 kohm, with T2's loose coupling keeps the gain flat at every corner
xcs2 B2P B2N cap_cmim w=2.15u l=2.15u  ; 7.3 fF fixed share of the interstage tank

* output coil
xlo OUTP OUTN TO VSS coil_out
xrto TO VCC2 VSS rsil w=20u l=8.4u  ; 3.4 ohm, 34 mV at 10 mA, 58 contacts carry 17 mA
xcdto VCC2 DTO cap_cmim w=40u l=40u  ; 2.4 pF local decoupling behind the tap resistor
xrdto DTO VSS VSS rsil w=4u l=5u  ; 11 ohm, damps the decoupling against the supply pin's inductance
.ends ditvlna_rf
