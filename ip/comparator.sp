* sense comparator
.subckt comparator SREP SREF CLKC DEC IBIAS VDD VSS

* preamplifier bias, 20 uA in, 100 uA tail
xnb IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnt PTAIL IBIAS VSS VSS sg13_lv_nmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u  ; 5 x the diode

* preamplifier, resistively loaded
xna PA SREP PTAIL VSS sg13_lv_nmos w=320u l=1.5u ng=40 as=62p ad=62p ps=343.5u pd=343.5u  ; 480 um2 for 0.25 mV of offset sigma, wide for gm in weak inversion
xnbb PB SREF PTAIL VSS sg13_lv_nmos w=320u l=1.5u ng=40 as=62p ad=62p ps=343.5u pd=343.5u
xrla VDD PA VSS rppd w=2u l=33u  ; about 4.5 kohm, gain near 4.5, keeps the pair saturated at ff, 85 C and 1.14 V
xrlb VDD PB VSS rppd w=2u l=33u

* kickback filter
* The StrongARM kicks PA and PB by about 140 mV without these, and the preamplifier's Cgd carries it on to the sense nodes.
xcka PA VSS cap_cmim w=20u l=20u  ; 0.6 pF, 3 ns with the load
xckb PB VSS cap_cmim w=20u l=20u

* StrongARM, evaluates while CLKC is high
xmt STAIL CLKC VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.06p ad=1.06p ps=7.06u pd=7.06u
xm1 X1 PA STAIL VSS sg13_lv_nmos w=64u l=1u ng=32 as=12.6p ad=12.6p ps=79.6u pd=79.6u  ; 0.7 mV sigma, 0.16 mV at the input
xm2 X2 PB STAIL VSS sg13_lv_nmos w=64u l=1u ng=32 as=12.6p ad=12.6p ps=79.6u pd=79.6u
* The latch devices are short so that a decision near the threshold resolves within the
* evaluation half-period. With 0.4 um the SR latch kept the previous decision there.
xm3 OUTN OUTP X1 VSS sg13_lv_nmos w=12u l=0.25u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u  ; 3 um2, the largest offset term
xm4 OUTP OUTN X2 VSS sg13_lv_nmos w=12u l=0.25u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
xm5 OUTN OUTP VDD VDD sg13_lv_pmos w=12u l=0.25u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
xm6 OUTP OUTN VDD VDD sg13_lv_pmos w=12u l=0.25u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u

* reset switches
xr1 OUTN CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2 OUTP CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3 X1 CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr4 X2 CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
* Two inverters on each side keep the StrongARM load the same whatever the latch holds, because a NAND input loaded it unequally and gave 2 mV of hysteresis.
xs1n SET OUTN VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xs1p SET OUTN VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xs2n RESET OUTP VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xs2p RESET OUTP VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xs3n SET_N SET VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xs3p SET_N SET VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xs4n RESET_N RESET VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xs4p RESET_N RESET VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* SR latch, NAND pair at standard-cell sizes
* SET_N falls when SREF is above SREP, which sets Q.
xq1p Q SET_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xq2p Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xq1n Q SET_N NQ VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xq2n NQ QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xb1p QB RESET_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xb2p QB Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xb1n QB RESET_N NQB VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xb2n NQB Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* output buffer, with a matching load on QB
xi1n DECB Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xi1p DECB Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xi2n DEC DECB VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.3922p ad=0.3922p ps=3.28u pd=3.28u
xi2p DEC DECB VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.5936p ad=0.5936p ps=4.42u pd=4.42u
xi3n BALANCE QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xi3p BALANCE QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* wire loads
xw1 PA VSS cparasitic c=15f
xw2 PB VSS cparasitic c=15f
xw3 OUTP VSS cparasitic c=5f
xw4 OUTN VSS cparasitic c=5f
xw5 DEC VSS cparasitic c=20f
xw6 CLKC VSS cparasitic c=10f
.ends comparator
