* Output coil
.subckt coil_out P N TAP VSS l=29.85p kh=0.3 q=12 csub=5f
.param rl='6.2832*61e9*l*(1+kh)/q'

* halves
lp P p1 {l}
rp p1 TAP {rl}
ln N n1 {l}
rn n1 TAP {rl}

* halves referred to the tap
kpn lp ln {-kh}

* substrate capacitance
cp P VSS {csub}
cn N VSS {csub}
ct TAP VSS {2*csub}
.ends coil_out
