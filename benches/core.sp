ditvlna core bench
.param vbias=0.9

* Stage 1, the replica and Qm sit at their DC points and are quiet at RF. The DAC
* is off, because VB comes from the bench. The replica's collector (SREP) and Qm's
* collector (the core's VDD pin, which also feeds the idle DAC) have their own
* sources, so each group's current is read on its own.
xcore E1P E1N ET1 VB VB VCC1 VCC1 B2P B2N C2P C2N VB VQM VSET SREP VQMC
+ 0 0 0 0 0 0 0 VQMC 0 core

* T1 emitter half-windings
* The lumped T1 lies outside the core, so each half-winding with its feed stands in
* here as its DC resistance, 0.3 ohm for a drawn TopMetal2 winding.
rt1p E1P ET1 0.3
rt1n E1N ET1 0.3

* supplies and base bias
vcc1 VCC1 0 dc {vdd}
vcc2 VCC2 0 dc {vdd}
vsrep SREP 0 dc {vdd}
vqmc VQMC 0 dc {vdd}
vvb VB 0 dc {vbias}

* bias tees
* B2 takes its DC from VB as through T2's secondary tap, C2 from VCC2 as through the output coil.
lb2p B2P VB 1
lb2n B2N VB 1
lc2p C2P VCC2 1
lc2n C2N VCC2 1
cb2p B2P P1 1
cb2n B2N P2 1
cc2p C2P P3 1
cc2n C2N P4 1

* 50 ohm ports, bases then collectors
vp1 P1 0 dc 0 ac 1 portnum 1 z0 50
vp2 P2 0 dc 0 ac 1 portnum 2 z0 50
vp3 P3 0 dc 0 ac 1 portnum 3 z0 50
vp4 P4 0 dc 0 ac 1 portnum 4 z0 50

.control
* Switch off the transient fallback so that a failed operating point stops the run.
optran 1 1 1 0 1u 0

* find the VB that gives stage 2 its 10 mA, as the trim leaves it
* A failed meas keeps the old value, so a zero left here means no VB was found.
dc vvb 0.6 1.2 2m
let vb_trim = 0
meas dc vb_trim when i(vcc2)=-10m
if vb_trim <= 0
  echo "VB search: no VB from 0.6 to 1.2 V gives stage 2 its 10 mA"
  quit 1
end
alterparam vbias = $&vb_trim
set vb_fixed = $&vb_trim
reset

* check the stage current at that VB
op
let stage2_ma = -i(vcc2) * 1e3
echo "stage2_ma = $&stage2_ma"

* collector currents of every group at that VB, for the emitter path balance
dc vvb $vb_fixed $vb_fixed 1m
let stage1 = -i(vcc1)
let stage2 = -i(vcc2)
let replica = -i(vsrep)
let qm = -i(vqmc)
set wr_singlescale
set wr_vecnames
wrdata core_bias.dat stage1 stage2 replica qm

* sweep 1 to 110 GHz in 0.25 GHz steps
sp lin 437 1e9 110e9
wrdata core.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
