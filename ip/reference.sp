* IREF mirror and bias currents
.subckt reference IREF SREF PG IBREG IBCMP VDD VSS

* input diode, low-voltage cascode
xmc0 IREF VCAS TAIL0 VSS sg13_lv_nmos w=27u l=0.5u ng=2 as=7.155p ad=7.155p ps=41.56u pd=41.56u  ; 0.1 V overdrive keeps TAIL0 near 0.3 V
xm0 TAIL0 IREF VSS VSS sg13_lv_nmos w=13.4u l=6.7u ng=2 as=3.551p ad=3.551p ps=21.16u pd=21.16u  ; 90 um2 sets the 0.3 % copy sigma

* sensed reference copy, 80 x IREF
xmc1 SREF VCAS TAIL1 VSS sg13_lv_nmos w=2160u l=0.5u ng=160 as=412.4p ad=412.4p ps=2235u pd=2235u  ; 80 x the input cascode
xm1 TAIL1 IREF VSS VSS sg13_lv_nmos w=1072u l=6.7u ng=160 as=204.7p ad=204.7p ps=1140u pd=1140u  ; 80 x the input diode

* cascode gate
xp1 VCAS PB VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 uA
xmcas VCAS VCAS VSS VSS sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; weak diode, VCAS about VGS + 0.3 V

* DAC gate line, one finger per DAC half-LSB cell current
xm2 PG IREF VSS VSS sg13_lv_nmos w=13.4u l=6.7u ng=2 as=3.551p ad=3.551p ps=21.16u pd=21.16u  ; 50 uA
xpg PG PG VDD VDD sg13_lv_pmos w=108u l=2u ng=108 as=20.67p ad=20.67p ps=150.3u pd=150.3u  ; 108 fingers of 1u/2u at 0.46 uA, the gate that every DAC cell mirrors

* local PMOS bias
xm3 PB IREF VSS VSS sg13_lv_nmos w=13.4u l=6.7u ng=2 as=3.551p ad=3.551p ps=21.16u pd=21.16u  ; 50 uA
xpb PB PB VDD VDD sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; 10 uA per finger

* regulator and comparator bias currents
xm4 IBREG IREF VSS VSS sg13_lv_nmos w=6.7u l=6.7u as=2.278p ad=2.278p ps=14.08u pd=14.08u  ; 25 uA sink
xp2 IBCMP PB VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u  ; 20 uA source

* wire loads
xw1 IREF VSS cparasitic c=20f
xw2 PG VSS cparasitic c=60f
xw3 SREF VSS cparasitic c=40f
xw4 VCAS VSS cparasitic c=20f
xw5 PB VSS cparasitic c=10f
xw6 IBREG VSS cparasitic c=30f
xw7 IBCMP VSS cparasitic c=30f
.ends reference
