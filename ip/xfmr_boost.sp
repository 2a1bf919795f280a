* T1 gm-boost transformer
.subckt xfmr_boost EP EN ETAP BP BN BTAP VSS le=121.7p lb=204.3p kh=0.3 km=0.7526 kx=0.2258 q=12 csub=6f
.param rle='6.2832*61e9*le*(1+kh)/q' rlb='6.2832*61e9*lb*(1+kh)/q'

* emitter winding halves
lep EP ep1 {le}
rep ep1 ETAP {rle}
len EN en1 {le}
ren en1 ETAP {rle}

* base winding halves
lbp BP bp1 {lb}
rbp bp1 BTAP {rlb}
lbn BN bn1 {lb}
rbn bn1 BTAP {rlb}

* couplings, halves referred to their tap
kee lep len {-kh}
kbb lbp lbn {-kh}
kpp lep lbp {-km}
knn len lbn {-km}
kpn lep lbn {kx}
knp len lbp {kx}

* substrate capacitance
cep EP VSS {csub}
cen EN VSS {csub}
cet ETAP VSS {2*csub}
cbp BP VSS {csub}
cbn BN VSS {csub}
cbt BTAP VSS {2*csub}
.ends xfmr_boost
