* T2 interstage transformer
.subckt xfmr_inter PP PN PTAP SP SN STAP VSS lp=268.5p ls=22p kh=0.3 km=0.446 kx=0.1338 q=12 csub=6f
+ lfp=45p lfs=20p

* DC resistance of the drawn length
* TopMetal2 at 1.29 ohm/mm, a winding half 1.67 um for each pH of its differential inductance and a
* feed 1 um a pH, as for T1.
.param rwind=2.145e9 rfeed=1.287e9
.param rdcp='rwind*lp*(1+kh)' rdcs='rwind*ls*(1+kh)' rdcfp='rfeed*lfp' rdcfs='rfeed*lfs'

* RF loss above DC, for Q = q at 61 GHz
* Each loss resistor sits across an inductor of equal reactance at 61 GHz, so it carries no DC and Q
* rises above the band. The section adds r/wq of uncoupled inductance at 61 GHz, which the feed or the
* coupled winding gives up, with the couplings raised to keep every mutual inductance.
.param wq='6.2832*61e9'
.param rlp='wq*lp*(1+kh)/q-rdcp' rls='wq*ls*(1+kh)/q-rdcs' rlfp='wq*lfp/q-rdcfp' rlfs='wq*lfs/q-rdcfs'
.param lcp='lp-rlp/wq' lcs='ls-rls/wq'
.param khp='kh*lp/lcp' khs='kh*ls/lcs' kmc='km*sqrt(lp*ls/(lcp*lcs))' kxc='kx*sqrt(lp*ls/(lcp*lcs))'

* feeds from the core's ports
* The core's extraction holds no inductance, so its routes to the ports are counted here too.
lfpp PP pp2 {lfp-rlfp/wq}
rfpp pp2 pp4 {rdcfp}
llfpp pp4 pp3 {2*rlfp/wq}
rlfpp pp4 pp3 {2*rlfp}
lfpn PN pn2 {lfp-rlfp/wq}
rfpn pn2 pn4 {rdcfp}
llfpn pn4 pn3 {2*rlfp/wq}
rlfpn pn4 pn3 {2*rlfp}
lfsp SP sp2 {lfs-rlfs/wq}
rfsp sp2 sp4 {rdcfs}
llfsp sp4 sp3 {2*rlfs/wq}
rlfsp sp4 sp3 {2*rlfs}
lfsn SN sn2 {lfs-rlfs/wq}
rfsn sn2 sn4 {rdcfs}
llfsn sn4 sn3 {2*rlfs/wq}
rlfsn sn4 sn3 {2*rlfs}

* primary halves
lpp pp3 pp1 {lcp}
rpp pp1 pp0 {rdcp}
llpp pp0 PTAP {2*rlp/wq}
rlpp pp0 PTAP {2*rlp}
lpn pn3 pn1 {lcp}
rpn pn1 pn0 {rdcp}
llpn pn0 PTAP {2*rlp/wq}
rlpn pn0 PTAP {2*rlp}

* secondary halves
lsp sp3 sp1 {lcs}
rsp sp1 sp0 {rdcs}
llsp sp0 STAP {2*rls/wq}
rlsp sp0 STAP {2*rls}
lsn sn3 sn1 {lcs}
rsn sn1 sn0 {rdcs}
llsn sn0 STAP {2*rls/wq}
rlsn sn0 STAP {2*rls}

* couplings, halves referred to their tap
kpp_ lpp lpn {-khp}
kss lsp lsn {-khs}
kps lpp lsp {kmc}
kpsn lpn lsn {kmc}
kx1 lpp lsn {-kxc}
kx2 lpn lsp {-kxc}

* substrate capacitance
cpp pp3 VSS {csub}
cpn pn3 VSS {csub}
cpt PTAP VSS {2*csub}
csp sp3 VSS {csub}
csn sn3 VSS {csub}
cst STAP VSS {2*csub}
.ends xfmr_inter
