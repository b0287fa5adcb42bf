* programmable divider and gated frequency counter
.subckt div vdd vss en ck p0 p1 p2 qen fb q0 q1

* each flop is a positive-edge tspc flop (x, y, inverted output). the clocked pmos of x must sit next to x.
* in the other order x shares charge with the pull-up stack while the clock is high, and the flop fails to toggle.

* cell 0, toggle flop, clock ck
Nxa0p1 ua0 an0 vdd vdd pmos_lvt l=20n nfin=2
Nxa0p2 ua0 en0 vdd vdd pmos_lvt l=20n nfin=2
Nxa0p3 xa0 ck ua0 vdd pmos_lvt l=20n nfin=2            $ ck rate, x rises within ck low
Nxa0n1 xa0 an0 da0 vss nmos_lvt l=20n nfin=2
Nxa0n2 da0 en0 vss vss nmos_lvt l=20n nfin=2
Nya0p ya0 ck vdd vdd pmos_lvt l=20n nfin=1
Nya0n1 ya0 xa0 sa0 vss nmos_lvt l=20n nfin=2           $ fast discharge keeps the an0 dip shallow
Nya0n2 sa0 ck vss vss nmos_lvt l=20n nfin=2
Nqa0p an0 ya0 vdd vdd pmos_lvt l=20n nfin=2
Nqa0n1 an0 ck ta0 vss nmos_lvt l=20n nfin=1
Nqa0n2 ta0 ya0 vss vss nmos_lvt l=20n nfin=1
Nia0p a0 an0 vdd vdd pmos_lvt l=20n nfin=2             $ clock of cell 1
Nia0n a0 an0 vss vss nmos_lvt l=20n nfin=2

* cell 0, swallow flop, clock ck
Nxe0p1 ue0 a0 vdd vdd pmos_lvt l=20n nfin=1
Nxe0p2 ue0 e1 vdd vdd pmos_lvt l=20n nfin=1
Nxe0p3 ue0 p0 vdd vdd pmos_lvt l=20n nfin=1
Nxe0p4 xe0 ck ue0 vdd pmos_lvt l=20n nfin=2            $ ck rate
Nxe0n1 xe0 a0 de0 vss nmos_lvt l=20n nfin=2
Nxe0n2 de0 e1 fe0 vss nmos_lvt l=20n nfin=2
Nxe0n3 fe0 p0 vss vss nmos_lvt l=20n nfin=2
Nye0p ye0 ck vdd vdd pmos_lvt l=20n nfin=1
Nye0n1 ye0 xe0 se0 vss nmos_lvt l=20n nfin=2
Nye0n2 se0 ck vss vss nmos_lvt l=20n nfin=2
Nqe0p en0 ye0 vdd vdd pmos_lvt l=20n nfin=1
Nqe0n1 en0 ck te0 vss nmos_lvt l=20n nfin=1
Nqe0n2 te0 ye0 vss vss nmos_lvt l=20n nfin=1

* cell 1, toggle flop, clock a0
Nip1p pn1 p1 vdd vdd pmos_lvt l=20n nfin=1
Nip1n pn1 p1 vss vss nmos_lvt l=20n nfin=1
Nxa1p1 ua1 an1 vdd vdd pmos_lvt l=20n nfin=1           $ half rate or less, minimum size
Nxa1p2 va1 en1 vdd vdd pmos_lvt l=20n nfin=1
Nxa1p3 ua1 pn1 va1 vdd pmos_lvt l=20n nfin=1
Nxa1p4 xa1 a0 ua1 vdd pmos_lvt l=20n nfin=1
Nxa1n1 xa1 an1 da1 vss nmos_lvt l=20n nfin=1
Nxa1n2 da1 en1 vss vss nmos_lvt l=20n nfin=1
Nxa1n3 da1 pn1 vss vss nmos_lvt l=20n nfin=1
Nya1p ya1 a0 vdd vdd pmos_lvt l=20n nfin=1
Nya1n1 ya1 xa1 sa1 vss nmos_lvt l=20n nfin=1
Nya1n2 sa1 a0 vss vss nmos_lvt l=20n nfin=1
Nqa1p an1 ya1 vdd vdd pmos_lvt l=20n nfin=1
Nqa1n1 an1 a0 ta1 vss nmos_lvt l=20n nfin=1
Nqa1n2 ta1 ya1 vss vss nmos_lvt l=20n nfin=1
Nia1p a1 an1 vdd vdd pmos_lvt l=20n nfin=1
Nia1n a1 an1 vss vss nmos_lvt l=20n nfin=1

* cell 1, modulus flop, clock a0
* e1 is the modulus of cell 0 and the source of fb, so p1 gates the swallow in the toggle flop instead.
Nxe1p1 ue1 a1 vdd vdd pmos_lvt l=20n nfin=1
Nxe1p2 ue1 a2 vdd vdd pmos_lvt l=20n nfin=1
Nxe1p3 xe1 a0 ue1 vdd pmos_lvt l=20n nfin=1
Nxe1n1 xe1 a1 de1 vss nmos_lvt l=20n nfin=1
Nxe1n2 de1 a2 vss vss nmos_lvt l=20n nfin=1
Nye1p ye1 a0 vdd vdd pmos_lvt l=20n nfin=1
Nye1n1 ye1 xe1 se1 vss nmos_lvt l=20n nfin=1
Nye1n2 se1 a0 vss vss nmos_lvt l=20n nfin=1
Nqe1p en1 ye1 vdd vdd pmos_lvt l=20n nfin=1
Nqe1n1 en1 a0 te1 vss nmos_lvt l=20n nfin=1
Nqe1n2 te1 ye1 vss vss nmos_lvt l=20n nfin=1
Nie1p e1 en1 vdd vdd pmos_lvt l=20n nfin=1
Nie1n e1 en1 vss vss nmos_lvt l=20n nfin=1

* cell 2, toggle flop, clock a1
Nxa2p1 ua2 an2 vdd vdd pmos_lvt l=20n nfin=1
Nxa2p2 ua2 en2 vdd vdd pmos_lvt l=20n nfin=1
Nxa2p3 xa2 a1 ua2 vdd pmos_lvt l=20n nfin=1
Nxa2n1 xa2 an2 da2 vss nmos_lvt l=20n nfin=1
Nxa2n2 da2 en2 vss vss nmos_lvt l=20n nfin=1
Nya2p ya2 a1 vdd vdd pmos_lvt l=20n nfin=1
Nya2n1 ya2 xa2 sa2 vss nmos_lvt l=20n nfin=1
Nya2n2 sa2 a1 vss vss nmos_lvt l=20n nfin=1
Nqa2p an2 ya2 vdd vdd pmos_lvt l=20n nfin=1
Nqa2n1 an2 a1 ta2 vss nmos_lvt l=20n nfin=1
Nqa2n2 ta2 ya2 vss vss nmos_lvt l=20n nfin=1
Nia2p a2 an2 vdd vdd pmos_lvt l=20n nfin=1
Nia2n a2 an2 vss vss nmos_lvt l=20n nfin=1

* cell 2, swallow flop, clock a1
Nxe2p1 ue2 a2 vdd vdd pmos_lvt l=20n nfin=1
Nxe2p2 ue2 p2 vdd vdd pmos_lvt l=20n nfin=1
Nxe2p3 xe2 a1 ue2 vdd pmos_lvt l=20n nfin=1
Nxe2n1 xe2 a2 de2 vss nmos_lvt l=20n nfin=1
Nxe2n2 de2 p2 vss vss nmos_lvt l=20n nfin=1
Nye2p ye2 a1 vdd vdd pmos_lvt l=20n nfin=1
Nye2n1 ye2 xe2 se2 vss nmos_lvt l=20n nfin=1
Nye2n2 se2 a1 vss vss nmos_lvt l=20n nfin=1
Nqe2p en2 ye2 vdd vdd pmos_lvt l=20n nfin=1
Nqe2n1 en2 a1 te2 vss nmos_lvt l=20n nfin=1
Nqe2n2 te2 ye2 vss vss nmos_lvt l=20n nfin=1

* fb flop, clock ck
* a tspc output dips when it holds high across a clock edge. fq is high for one ck period only, so the
* dip never reaches fb. fb idles high and its rising edge is the timing edge.
Nxfp1 uf an0 vdd vdd pmos_lvt l=20n nfin=2
Nxfp2 vf en1 uf vdd pmos_lvt l=20n nfin=2
Nxfp3 xf ck vf vdd pmos_lvt l=20n nfin=2               $ three in series, x rises within ck low
Nxfn1 xf an0 vss vss nmos_lvt l=20n nfin=1
Nxfn2 xf en1 vss vss nmos_lvt l=20n nfin=1
Nyfp yf ck vdd vdd pmos_lvt l=20n nfin=1
Nyfn1 yf xf sf vss nmos_lvt l=20n nfin=2               $ ck rate
Nyfn2 sf ck vss vss nmos_lvt l=20n nfin=2
Nqfp fq yf vdd vdd pmos_lvt l=20n nfin=1
Nqfn1 fq ck tf vss nmos_lvt l=20n nfin=2               $ fb rise is two gates after ck
Nqfn2 tf yf vss vss nmos_lvt l=20n nfin=2
Nifp fb fq vdd vdd pmos_lvt l=20n nfin=2               $ fast rise into the pfd
Nifn fb fq vss vss nmos_lvt l=20n nfin=1

* reset while en is low
* ck rests low while en is low, and an0 and an1 are set high, so every flop has its clock low and its output
* afloat. the state set here sends the first fb edge on the fifth ck edge after en rises, for every n.
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1
Nenn enb en vss vss nmos_lvt l=20n nfin=1
Nra0 an0 en vdd vdd pmos_rvt l=40n nfin=1              $ weak, so little load on the ck rate nodes
Nre0 en0 en vdd vdd pmos_rvt l=40n nfin=1
Nra1 an1 en vdd vdd pmos_rvt l=40n nfin=1
Nre1 en1 en vdd vdd pmos_rvt l=40n nfin=1
Nra2 an2 en vdd vdd pmos_rvt l=40n nfin=1
Nre2 en2 en vdd vdd pmos_rvt l=40n nfin=1
Nrf fq enb vss vss nmos_rvt l=40n nfin=1               $ holds fb high

* counter clock gate, latch open while ck is low
Nickp ckn ck vdd vdd pmos_lvt l=20n nfin=1
Nickn ckn ck vss vss nmos_lvt l=20n nfin=1
Nlgp1 ug qen vdd vdd pmos_lvt l=20n nfin=1
Nlgp2 gn ck ug vdd pmos_lvt l=20n nfin=1
Nlgn1 gn ckn dg vss nmos_lvt l=20n nfin=1
Nlgn2 dg qen vss vss nmos_lvt l=20n nfin=1
Nigp g gn vdd vdd pmos_lvt l=20n nfin=1
Nign g gn vss vss nmos_lvt l=20n nfin=1
Nngp1 gckn ck vdd vdd pmos_lvt l=20n nfin=1
Nngp2 gckn g vdd vdd pmos_lvt l=20n nfin=1
Nngn1 gckn ck hg vss nmos_lvt l=20n nfin=1
Nngn2 hg g vss vss nmos_lvt l=20n nfin=1
Nigckp gck gckn vdd vdd pmos_lvt l=20n nfin=1
Nigckn gck gckn vss vss nmos_lvt l=20n nfin=1

* counter bit 0, toggles on gck
Nxq0p1 uq0 qn0 vdd vdd pmos_lvt l=20n nfin=1
Nxq0p2 xq0 gck uq0 vdd pmos_lvt l=20n nfin=1
Nxq0n xq0 qn0 vss vss nmos_lvt l=20n nfin=1
Nyq0p yq0 gck vdd vdd pmos_lvt l=20n nfin=1
Nyq0n1 yq0 xq0 sq0 vss nmos_lvt l=20n nfin=1
Nyq0n2 sq0 gck vss vss nmos_lvt l=20n nfin=1
Nqq0p qn0 yq0 vdd vdd pmos_lvt l=20n nfin=1
Nqq0n1 qn0 gck tq0 vss nmos_lvt l=20n nfin=1
Nqq0n2 tq0 yq0 vss vss nmos_lvt l=20n nfin=1
Niq0p q0 qn0 vdd vdd pmos_lvt l=20n nfin=1
Niq0n q0 qn0 vss vss nmos_lvt l=20n nfin=1
Nkq0p qn0 q0 vdd vdd pmos_rvt l=40n nfin=1             $ weak keeper, holds qn0 while gck rests low
Nkq0n qn0 q0 vss vss nmos_rvt l=40n nfin=1             $ keeper

* counter bit 1, toggles on q0 falling
* q0 can stop at either level while qen is low, so bit 1 is a static c2mos flop with clocked keepers.
Nmq1p1 um1 q1 vdd vdd pmos_lvt l=20n nfin=1
Nmq1p2 m1 qn0 um1 vdd pmos_lvt l=20n nfin=1
Nmq1n1 m1 q0 dm1 vss nmos_lvt l=20n nfin=1
Nmq1n2 dm1 q1 vss vss nmos_lvt l=20n nfin=1
Nkm1p mk1 m1 vdd vdd pmos_lvt l=20n nfin=1
Nkm1n mk1 m1 vss vss nmos_lvt l=20n nfin=1
Nfm1p1 vm1 mk1 vdd vdd pmos_lvt l=20n nfin=1
Nfm1p2 m1 q0 vm1 vdd pmos_lvt l=20n nfin=1
Nfm1n1 m1 qn0 wm1 vss nmos_lvt l=20n nfin=1
Nfm1n2 wm1 mk1 vss vss nmos_lvt l=20n nfin=1
Nsq1p1 us1 m1 vdd vdd pmos_lvt l=20n nfin=1
Nsq1p2 s1 q0 us1 vdd pmos_lvt l=20n nfin=1
Nsq1n1 s1 qn0 ds1 vss nmos_lvt l=20n nfin=1
Nsq1n2 ds1 m1 vss vss nmos_lvt l=20n nfin=1
Niq1p q1 s1 vdd vdd pmos_lvt l=20n nfin=1
Niq1n q1 s1 vss vss nmos_lvt l=20n nfin=1
Nfs1p1 vs1 q1 vdd vdd pmos_lvt l=20n nfin=1
Nfs1p2 s1 qn0 vs1 vdd pmos_lvt l=20n nfin=1
Nfs1n1 s1 q0 ws1 vss nmos_lvt l=20n nfin=1
Nfs1n2 ws1 q1 vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw1 ua0 vss {cwire*cfactor}
Cw2 an0 vss {cwire*cfactor}
Cw3 en0 vss {cwire*cfactor}
Cw4 xa0 vss {cwire*cfactor}
Cw5 da0 vss {cwire*cfactor}
Cw6 ya0 vss {cwire*cfactor}
Cw7 sa0 vss {cwire*cfactor}
Cw8 ta0 vss {cwire*cfactor}
Cw9 a0 vss {cwire*cfactor}
Cw10 ue0 vss {cwire*cfactor}
Cw11 e1 vss {cwire*cfactor}
Cw12 xe0 vss {cwire*cfactor}
Cw13 de0 vss {cwire*cfactor}
Cw14 fe0 vss {cwire*cfactor}
Cw15 ye0 vss {cwire*cfactor}
Cw16 se0 vss {cwire*cfactor}
Cw17 te0 vss {cwire*cfactor}
Cw18 pn1 vss {cwire*cfactor}
Cw19 ua1 vss {cwire*cfactor}
Cw20 an1 vss {cwire*cfactor}
Cw21 va1 vss {cwire*cfactor}
Cw22 en1 vss {cwire*cfactor}
Cw23 xa1 vss {cwire*cfactor}
Cw24 da1 vss {cwire*cfactor}
Cw25 ya1 vss {cwire*cfactor}
Cw26 sa1 vss {cwire*cfactor}
Cw27 ta1 vss {cwire*cfactor}
Cw28 a1 vss {cwire*cfactor}
Cw29 ue1 vss {cwire*cfactor}
Cw30 a2 vss {cwire*cfactor}
Cw31 xe1 vss {cwire*cfactor}
Cw32 de1 vss {cwire*cfactor}
Cw33 ye1 vss {cwire*cfactor}
Cw34 se1 vss {cwire*cfactor}
Cw35 te1 vss {cwire*cfactor}
Cw36 ua2 vss {cwire*cfactor}
Cw37 an2 vss {cwire*cfactor}
Cw38 en2 vss {cwire*cfactor}
Cw39 xa2 vss {cwire*cfactor}
Cw40 da2 vss {cwire*cfactor}
Cw41 ya2 vss {cwire*cfactor}
Cw42 sa2 vss {cwire*cfactor}
Cw43 ta2 vss {cwire*cfactor}
Cw44 ue2 vss {cwire*cfactor}
Cw45 xe2 vss {cwire*cfactor}
Cw46 de2 vss {cwire*cfactor}
Cw47 ye2 vss {cwire*cfactor}
Cw48 se2 vss {cwire*cfactor}
Cw49 te2 vss {cwire*cfactor}
Cw50 uf vss {cwire*cfactor}
Cw51 vf vss {cwire*cfactor}
Cw52 xf vss {cwire*cfactor}
Cw53 yf vss {cwire*cfactor}
Cw54 sf vss {cwire*cfactor}
Cw55 fq vss {cwire*cfactor}
Cw56 tf vss {cwire*cfactor}
Cw57 fb vss {cwire*cfactor}
Cw58 ckn vss {cwire*cfactor}
Cw59 ug vss {cwire*cfactor}
Cw60 gn vss {cwire*cfactor}
Cw61 dg vss {cwire*cfactor}
Cw62 g vss {cwire*cfactor}
Cw63 gckn vss {cwire*cfactor}
Cw64 hg vss {cwire*cfactor}
Cw65 gck vss {cwire*cfactor}
Cw66 uq0 vss {cwire*cfactor}
Cw67 qn0 vss {cwire*cfactor}
Cw68 xq0 vss {cwire*cfactor}
Cw69 yq0 vss {cwire*cfactor}
Cw70 sq0 vss {cwire*cfactor}
Cw71 tq0 vss {cwire*cfactor}
Cw72 q0 vss {cwire*cfactor}
Cw73 um1 vss {cwire*cfactor}
Cw74 q1 vss {cwire*cfactor}
Cw75 m1 vss {cwire*cfactor}
Cw76 dm1 vss {cwire*cfactor}
Cw77 mk1 vss {cwire*cfactor}
Cw78 vm1 vss {cwire*cfactor}
Cw79 wm1 vss {cwire*cfactor}
Cw80 us1 vss {cwire*cfactor}
Cw81 s1 vss {cwire*cfactor}
Cw82 ds1 vss {cwire*cfactor}
Cw83 vs1 vss {cwire*cfactor}
Cw84 ws1 vss {cwire*cfactor}
Cw85 enb vss {cwire*cfactor}

.ends div
