* T1 gm-boost transformer
.subckt xfmr_boost EP EN ETAP BP BN BTAP VSS le=82.2p lb=103.6p kh=0.3 km=0.796 kx=0.2388 q=12 csub=6f
+ lfe=55p lfb=55p

* DC resistance of the drawn length
* TopMetal2 at 11 mohm/sq and 8.55 um wide is 1.29 ohm/mm. A winding half runs 1.67 um for each pH of
* its differential inductance (0.6 pH/um, as a one-turn loop about 100 um across), a feed 1 um a pH
* (the floor plan's routes). The emitter half and its feed then come to 0.3 ohm.
.param rwind=2.145e9 rfeed=1.287e9
.param rdce='rwind*le*(1+kh)' rdcb='rwind*lb*(1+kh)' rdcfe='rfeed*lfe' rdcfb='rfeed*lfb'

* RF loss above DC, for Q = q at 61 GHz
* Each loss resistor sits across an inductor of equal reactance at 61 GHz, so it carries no DC and Q
* rises above the band. The section adds r/wq of uncoupled inductance at 61 GHz, which the feed or the
* coupled winding gives up, with the couplings raised to keep every mutual inductance.
.param wq='6.2832*61e9'
.param rle='wq*le*(1+kh)/q-rdce' rlb='wq*lb*(1+kh)/q-rdcb' rlfe='wq*lfe/q-rdcfe' rlfb='wq*lfb/q-rdcfb'
.param lce='le-rle/wq' lcb='lb-rlb/wq'
.param khe='kh*le/lce' khb='kh*lb/lcb' kmc='km*sqrt(le*lb/(lce*lcb))' kxc='kx*sqrt(le*lb/(lce*lcb))'

* feeds from the core's ports
* The core's extraction holds no inductance, so its routes from Q1 to the ports are counted here too.
lfep EP ep2 {lfe-rlfe/wq}
rfep ep2 ep4 {rdcfe}
llfep ep4 ep3 {2*rlfe/wq}
rlfep ep4 ep3 {2*rlfe}
lfen EN en2 {lfe-rlfe/wq}
rfen en2 en4 {rdcfe}
llfen en4 en3 {2*rlfe/wq}
rlfen en4 en3 {2*rlfe}
lfbp BP bp2 {lfb-rlfb/wq}
rfbp bp2 bp4 {rdcfb}
llfbp bp4 bp3 {2*rlfb/wq}
rlfbp bp4 bp3 {2*rlfb}
lfbn BN bn2 {lfb-rlfb/wq}
rfbn bn2 bn4 {rdcfb}
llfbn bn4 bn3 {2*rlfb/wq}
rlfbn bn4 bn3 {2*rlfb}

* emitter winding halves
lep ep3 ep1 {lce}
rep ep1 ep0 {rdce}
llep ep0 ETAP {2*rle/wq}
rlep ep0 ETAP {2*rle}
len en3 en1 {lce}
ren en1 en0 {rdce}
llen en0 ETAP {2*rle/wq}
rlen en0 ETAP {2*rle}

* base winding halves
lbp bp3 bp1 {lcb}
rbp bp1 bp0 {rdcb}
llbp bp0 BTAP {2*rlb/wq}
rlbp bp0 BTAP {2*rlb}
lbn bn3 bn1 {lcb}
rbn bn1 bn0 {rdcb}
llbn bn0 BTAP {2*rlb/wq}
rlbn bn0 BTAP {2*rlb}

* couplings, halves referred to their tap
kee lep len {-khe}
kbb lbp lbn {-khb}
kpp lep lbp {-kmc}
knn len lbn {-kmc}
kpn lep lbn {kxc}
knp len lbp {kxc}

* substrate capacitance
cep ep3 VSS {csub}
cen en3 VSS {csub}
cet ETAP VSS {2*csub}
cbp bp3 VSS {csub}
cbn bn3 VSS {csub}
cbt BTAP VSS {2*csub}
.ends xfmr_boost
