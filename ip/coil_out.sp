* Output coil
.subckt coil_out P N TAP VSS l=13.38p kh=0.3 q=12 csub=5f lf=20p
.param rl='6.2832*61e9*l*(1+kh)/q' rlf='6.2832*61e9*lf/q'

* feeds from the core's ports
* The core's extraction holds no inductance, so its routes to the ports are counted here too.
lfp P p2 {lf}
rfp p2 p3 {rlf}
lfn N n2 {lf}
rfn n2 n3 {rlf}

* halves
lp p3 p1 {l}
rp p1 TAP {rl}
ln n3 n1 {l}
rn n1 TAP {rl}

* halves referred to the tap
kpn lp ln {-kh}

* substrate capacitance
cp p3 VSS {csub}
cn n3 VSS {csub}
ct TAP VSS {2*csub}
.ends coil_out
