* T1 gm-boost transformer
.subckt xfmr_boost EP EN ETAP BP BN BTAP VSS le=82.2p lb=103.6p kh=0.3 km=0.796 kx=0.2388 q=12 csub=6f
+ lfe=55p lfb=55p
.param rle='6.2832*61e9*le*(1+kh)/q' rlb='6.2832*61e9*lb*(1+kh)/q'
.param rlfe='6.2832*61e9*lfe/q' rlfb='6.2832*61e9*lfb/q'

* feeds from the core's ports
* The core's extraction holds no inductance, so its routes from Q1 to the ports are counted here too.
lfep EP ep2 {lfe}
rfep ep2 ep3 {rlfe}
lfen EN en2 {lfe}
rfen en2 en3 {rlfe}
lfbp BP bp2 {lfb}
rfbp bp2 bp3 {rlfb}
lfbn BN bn2 {lfb}
rfbn bn2 bn3 {rlfb}

* emitter winding halves
lep ep3 ep1 {le}
rep ep1 ETAP {rle}
len en3 en1 {le}
ren en1 ETAP {rle}

* base winding halves
lbp bp3 bp1 {lb}
rbp bp1 BTAP {rlb}
lbn bn3 bn1 {lb}
rbn bn1 BTAP {rlb}

* couplings, halves referred to their tap
kee lep len {-kh}
kbb lbp lbn {-kh}
kpp lep lbp {-km}
knn len lbn {-km}
kpn lep lbn {kx}
knp len lbp {kx}

* substrate capacitance
cep ep3 VSS {csub}
cen en3 VSS {csub}
cet ETAP VSS {2*csub}
cbp bp3 VSS {csub}
cbn bn3 VSS {csub}
cbt BTAP VSS {2*csub}
.ends xfmr_boost
