* Output coil
.subckt coil_out P N TAP VSS l=13.38p kh=0.3 q=12 csub=5f lf=20p

* DC resistance of the drawn length
* TopMetal2 at 1.29 ohm/mm, a half 1.67 um for each pH of its differential inductance and a feed
* 1 um a pH, as for T1.
.param rwind=2.145e9 rfeed=1.287e9
.param rdc='rwind*l*(1+kh)' rdcf='rfeed*lf'

* RF loss above DC, for Q = q at 61 GHz
* Each loss resistor sits across an inductor of equal reactance at 61 GHz, so it carries no DC and Q
* rises above the band. The section adds r/wq of uncoupled inductance at 61 GHz, which the feed or the
* coupled half gives up, with the coupling raised to keep the mutual inductance.
.param wq='6.2832*61e9'
.param rl='wq*l*(1+kh)/q-rdc' rlf='wq*lf/q-rdcf'
.param lc='l-rl/wq' khc='kh*l/lc'

* feeds from the core's ports
* The core's extraction holds no inductance, so its routes to the ports are counted here too.
lfp P p2 {lf-rlf/wq}
rfp p2 p4 {rdcf}
llfp p4 p3 {2*rlf/wq}
rlfp p4 p3 {2*rlf}
lfn N n2 {lf-rlf/wq}
rfn n2 n4 {rdcf}
llfn n4 n3 {2*rlf/wq}
rlfn n4 n3 {2*rlf}

* halves
lp p3 p1 {lc}
rp p1 p0 {rdc}
llp p0 TAP {2*rl/wq}
rlp p0 TAP {2*rl}
ln n3 n1 {lc}
rn n1 n0 {rdc}
lln n0 TAP {2*rl/wq}
rln n0 TAP {2*rl}

* halves referred to the tap
kpn lp ln {-khc}

* substrate capacitance
cp p3 VSS {csub}
cn n3 VSS {csub}
ct TAP VSS {2*csub}
.ends coil_out
