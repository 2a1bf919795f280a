* T2 interstage transformer
.subckt xfmr_inter PP PN PTAP SP SN STAP VSS lp=146.1p ls=33.7p kh=0.3 km=0.6961 kx=0.2088 q=12 csub=6f
.param rlp='6.2832*61e9*lp*(1+kh)/q' rls='6.2832*61e9*ls*(1+kh)/q'

* primary halves
lpp PP pp1 {lp}
rpp pp1 PTAP {rlp}
lpn PN pn1 {lp}
rpn pn1 PTAP {rlp}

* secondary halves
lsp SP sp1 {ls}
rsp sp1 STAP {rls}
lsn SN sn1 {ls}
rsn sn1 STAP {rls}

* couplings, halves referred to their tap
kpp_ lpp lpn {-kh}
kss lsp lsn {-kh}
kps lpp lsp {km}
kpsn lpn lsn {km}
kx1 lpp lsn {-kx}
kx2 lpn lsp {-kx}

* substrate capacitance
cpp PP VSS {csub}
cpn PN VSS {csub}
cpt PTAP VSS {2*csub}
csp SP VSS {csub}
csn SN VSS {csub}
cst STAP VSS {2*csub}
.ends xfmr_inter
