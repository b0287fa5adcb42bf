* glitch-free output gate
.subckt clkgate vdd vss en ck oe clk_out

* clear and clock phases
Nrp r en vdd vdd pmos_lvt l=20n nfin=1
Nrn r en vss vss nmos_lvt l=20n nfin=1
Ncbp cb ck vdd vdd pmos_lvt l=20n nfin=1
Ncbn cb ck vss vss nmos_lvt l=20n nfin=1
Ncp c cb vdd vdd pmos_lvt l=20n nfin=2     $ drives both flops
Ncn c cb vss vss nmos_lvt l=20n nfin=2
Ncdp cd c vdd vdd pmos_lvt l=20n nfin=1
Ncdn cd c vss vss nmos_lvt l=20n nfin=1

* first synchroniser flop
Nm1n oe cd m1 vss nmos_lvt l=20n nfin=1
Nm1p oe c m1 vdd pmos_lvt l=20n nfin=1
Nb1p mb1 m1 vdd vdd pmos_lvt l=20n nfin=1
Nb1n mb1 m1 vss vss nmos_lvt l=20n nfin=1
Nf1p1 f1 mb1 vdd vdd pmos_lvt l=20n nfin=1
Nf1p2 m1 cd f1 vdd pmos_lvt l=20n nfin=1
Nf1n2 m1 c e1 vss nmos_lvt l=20n nfin=1
Nf1n1 e1 mb1 vss vss nmos_lvt l=20n nfin=1
Ns1n mb1 c s1 vss nmos_lvt l=20n nfin=1
Ns1p mb1 cd s1 vdd pmos_lvt l=20n nfin=1
No1p1 h1 s1 vdd vdd pmos_lvt l=20n nfin=1
No1p2 q1 r h1 vdd pmos_lvt l=20n nfin=1
No1n1 q1 s1 vss vss nmos_lvt l=20n nfin=1
No1n2 q1 r vss vss nmos_lvt l=20n nfin=1
Nk1p1 k1 q1 vdd vdd pmos_lvt l=20n nfin=1
Nk1p2 s1 c k1 vdd pmos_lvt l=20n nfin=1
Nk1n2 s1 cd j1 vss nmos_lvt l=20n nfin=1
Nk1n1 j1 q1 vss vss nmos_lvt l=20n nfin=1

* second synchroniser flop
Nm2n q1 cd m2 vss nmos_lvt l=20n nfin=1
Nm2p q1 c m2 vdd pmos_lvt l=20n nfin=1
Nb2p mb2 m2 vdd vdd pmos_lvt l=20n nfin=1
Nb2n mb2 m2 vss vss nmos_lvt l=20n nfin=1
Nf2p1 f2 mb2 vdd vdd pmos_lvt l=20n nfin=1
Nf2p2 m2 cd f2 vdd pmos_lvt l=20n nfin=1
Nf2n2 m2 c e2 vss nmos_lvt l=20n nfin=1
Nf2n1 e2 mb2 vss vss nmos_lvt l=20n nfin=1
Ns2n mb2 c s2 vss nmos_lvt l=20n nfin=1
Ns2p mb2 cd s2 vdd pmos_lvt l=20n nfin=1
No2p1 h2 s2 vdd vdd pmos_lvt l=20n nfin=1
No2p2 q2 r h2 vdd pmos_lvt l=20n nfin=1
No2n1 q2 s2 vss vss nmos_lvt l=20n nfin=1
No2n2 q2 r vss vss nmos_lvt l=20n nfin=1
Nk2p1 k2 q2 vdd vdd pmos_lvt l=20n nfin=1
Nk2p2 s2 c k2 vdd pmos_lvt l=20n nfin=1
Nk2n2 s2 cd j2 vss nmos_lvt l=20n nfin=1
Nk2n1 j2 q2 vss vss nmos_lvt l=20n nfin=1

* enable latch, open while ck is low
* the latch is clocked from ck and cb while the flops launch from c and cd, one and two
* inverters later, so the latch is shut before q2 can move
Nlgn q2 cb l vss nmos_lvt l=20n nfin=1
Nlgp q2 ck l vdd pmos_lvt l=20n nfin=1
Nlap1 lb l vdd vdd pmos_lvt l=20n nfin=1
Nlap2 lb en vdd vdd pmos_lvt l=20n nfin=1
Nlan1 lb l a3 vss nmos_lvt l=20n nfin=1
Nlan2 a3 en vss vss nmos_lvt l=20n nfin=1
Nlfp1 f3 lb vdd vdd pmos_lvt l=20n nfin=1
Nlfp2 l cb f3 vdd pmos_lvt l=20n nfin=1
Nlfn2 l ck e3 vss nmos_lvt l=20n nfin=1
Nlfn1 e3 lb vss vss nmos_lvt l=20n nfin=1
Ngp g lb vdd vdd pmos_lvt l=20n nfin=1
Ngn g lb vss vss nmos_lvt l=20n nfin=1

* gate and driver
Nanp1 ob ck vdd vdd pmos_lvt l=20n nfin=4
Nanp2 ob g vdd vdd pmos_lvt l=20n nfin=4
Nann1 ob ck a4 vss nmos_lvt l=20n nfin=7   $ ck on top, stacked pair sized with the driver
Nann2 a4 g vss vss nmos_lvt l=20n nfin=7
Ndp clk_out ob vdd vdd pmos_lvt l=20n nfin=14  $ 20 ff load, ratio keeps the duty shift within -0.2 to +0.3 %
Ndn clk_out ob vss vss nmos_lvt l=20n nfin=12

Cw1 r vss {cwire*cfactor}
Cw2 cb vss {cwire*cfactor}
Cw3 c vss {cwire*cfactor}
Cw4 cd vss {cwire*cfactor}
Cw5 m1 vss {cwire*cfactor}
Cw6 mb1 vss {cwire*cfactor}
Cw7 f1 vss {cwire*cfactor}
Cw8 e1 vss {cwire*cfactor}
Cw9 s1 vss {cwire*cfactor}
Cw10 h1 vss {cwire*cfactor}
Cw11 q1 vss {cwire*cfactor}
Cw12 k1 vss {cwire*cfactor}
Cw13 j1 vss {cwire*cfactor}
Cw14 m2 vss {cwire*cfactor}
Cw15 mb2 vss {cwire*cfactor}
Cw16 f2 vss {cwire*cfactor}
Cw17 e2 vss {cwire*cfactor}
Cw18 s2 vss {cwire*cfactor}
Cw19 h2 vss {cwire*cfactor}
Cw20 q2 vss {cwire*cfactor}
Cw21 k2 vss {cwire*cfactor}
Cw22 j2 vss {cwire*cfactor}
Cw23 l vss {cwire*cfactor}
Cw24 lb vss {cwire*cfactor}
Cw25 a3 vss {cwire*cfactor}
Cw26 f3 vss {cwire*cfactor}
Cw27 e3 vss {cwire*cfactor}
Cw28 g vss {cwire*cfactor}
Cw29 ob vss {cwire*cfactor}
Cw30 a4 vss {cwire*cfactor}
.ends clkgate
