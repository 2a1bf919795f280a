* T2 interstage transformer
.subckt xfmr_inter PP PN PTAP SP SN STAP VSS lp=258.2p ls=22p kh=0.3 km=0.446 kx=0.1338 q=12 csub=6f
+ lfp=45p lfs=20p
.param rlp='6.2832*61e9*lp*(1+kh)/q' rls='6.2832*61e9*ls*(1+kh)/q'
.param rlfp='6.2832*61e9*lfp/q' rlfs='6.2832*61e9*lfs/q'

* feeds from the core's ports
* The core's extraction holds no inductance, so its routes to the ports are counted here too.
lfpp PP pp2 {lfp}
rfpp pp2 pp3 {rlfp}
lfpn PN pn2 {lfp}
rfpn pn2 pn3 {rlfp}
lfsp SP sp2 {lfs}
rfsp sp2 sp3 {rlfs}
lfsn SN sn2 {lfs}
rfsn sn2 sn3 {rlfs}

* primary halves
lpp pp3 pp1 {lp}
rpp pp1 PTAP {rlp}
lpn pn3 pn1 {lp}
rpn pn1 PTAP {rlp}

* secondary halves
lsp sp3 sp1 {ls}
rsp sp1 STAP {rls}
lsn sn3 sn1 {ls}
rsn sn1 STAP {rls}

* couplings, halves referred to their tap
kpp_ lpp lpn {-kh}
kss lsp lsn {-kh}
kps lpp lsp {km}
kpsn lpn lsn {km}
kx1 lpp lsn {-kx}
kx2 lpn lsp {-kx}

* substrate capacitance
cpp pp3 VSS {csub}
cpn pn3 VSS {csub}
cpt PTAP VSS {2*csub}
csp sp3 VSS {csub}
csn sn3 VSS {csub}
cst STAP VSS {2*csub}
.ends xfmr_inter
