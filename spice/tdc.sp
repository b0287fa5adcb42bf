* delay-line time-to-digital converter
.subckt tdc_front vdd vss up dn p m2 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 t0 lead

* start on the first edge
Na1 ua up vdd vdd pmos_lvt l=20n nfin=1         $ both stack orders, so up and dn start alike
Na2 sb dn ua vdd pmos_lvt l=20n nfin=1
Na3 ud dn vdd vdd pmos_lvt l=20n nfin=1
Na4 sb up ud vdd pmos_lvt l=20n nfin=1
Na5 sb up vss vss nmos_lvt l=20n nfin=2
Na6 sb dn vss vss nmos_lvt l=20n nfin=2
Nd1p1 sd1 sb vdd vdd pmos_rvt l=40n nfin=1      $ same kind as the window chain, so both track
Nd1p2 sd1 sb vdd vdd pmos_rvt l=40n nfin=1      $ two one-fin devices, which drive the four of sd2
Nd1n sd1 sb vss vss nmos_rvt l=40n nfin=2
Nd2p sd2 sd1 vdd vdd pmos_rvt l=40n nfin=4       $ four one-fin devices on the timed edge of this stage and the next, so their thresholds average
Nd2n1 sd2 sd1 vss vss nmos_rvt l=40n nfin=1
Nd2n2 sd2 sd1 vss vss nmos_rvt l=40n nfin=1
Nd2n3 sd2 sd1 vss vss nmos_rvt l=40n nfin=1
Nd2n4 sd2 sd1 vss vss nmos_rvt l=40n nfin=1
Nd3p1 sd3 sd2 vdd vdd pmos_rvt l=40n nfin=1
Nd3p2 sd3 sd2 vdd vdd pmos_rvt l=40n nfin=1
Nd3p3 sd3 sd2 vdd vdd pmos_rvt l=40n nfin=1
Nd3p4 sd3 sd2 vdd vdd pmos_rvt l=40n nfin=1
Nd3n sd3 sd2 vss vss nmos_rvt l=40n nfin=4
Nd4p sd4 sd3 vdd vdd pmos_lvt l=20n nfin=1      $ short lvt stage, so the start delay grows little with wire load
Nd4n sd4 sd3 vss vss nmos_lvt l=20n nfin=1
Nd5p l0 sd4 vdd vdd pmos_lvt l=40n nfin=2       $ drives the first stage
Nd5n l0 sd4 vss vss nmos_lvt l=40n nfin=2

* stop on the later edge
Nb1 qb up vdd vdd pmos_lvt l=20n nfin=1
Nb2 qb dn vdd vdd pmos_lvt l=20n nfin=1
Nb3 qb up ub vss nmos_lvt l=20n nfin=1          $ both stack orders again
Nb4 ub dn vss vss nmos_lvt l=20n nfin=1
Nb5 qb dn vb vss nmos_lvt l=20n nfin=1
Nb6 vb up vss vss nmos_lvt l=20n nfin=1
Nq1p q1 qb vdd vdd pmos_rvt l=20n nfin=1        $ rvt, so the window grows at slow corners and with wire load as the samplers' setup does
Nq1n q1 qb vss vss nmos_rvt l=20n nfin=1
Nq2p q2 q1 vdd vdd pmos_rvt l=40n nfin=4        $ same kind and size as the start delay
Nq2n1 q2 q1 vss vss nmos_rvt l=40n nfin=1
Nq2n2 q2 q1 vss vss nmos_rvt l=40n nfin=1
Nq2n3 q2 q1 vss vss nmos_rvt l=40n nfin=1
Nq2n4 q2 q1 vss vss nmos_rvt l=40n nfin=1
Nq3p1 q3 q2 vdd vdd pmos_rvt l=40n nfin=1
Nq3p2 q3 q2 vdd vdd pmos_rvt l=40n nfin=1
Nq3p3 q3 q2 vdd vdd pmos_rvt l=40n nfin=1
Nq3p4 q3 q2 vdd vdd pmos_rvt l=40n nfin=1
Nq3n q3 q2 vss vss nmos_rvt l=40n nfin=4
Nq4p q4 q3 vdd vdd pmos_rvt l=40n nfin=4
Nq4n1 q4 q3 vss vss nmos_rvt l=40n nfin=1
Nq4n2 q4 q3 vss vss nmos_rvt l=40n nfin=1
Nq4n3 q4 q3 vss vss nmos_rvt l=40n nfin=1
Nq4n4 q4 q3 vss vss nmos_rvt l=40n nfin=1
Nq5p q5 q4 vdd vdd pmos_rvt l=20n nfin=3        $ sharp closing edge into 16 fins, rvt as q1
Nq5n q5 q4 vss vss nmos_lvt l=20n nfin=2

* sampling window
* the window opens on the first edge, so every latch is cleared before the line runs and no latch of
* the last code flips while the line is being timed
Nk1p k1 sb vdd vdd pmos_lvt l=20n nfin=1        $ keeps the window load off the start edge
Nk1n k1 sb vss vss nmos_lvt l=20n nfin=1
Nk2p k2 k1 vdd vdd pmos_lvt l=20n nfin=2
Nk2n k2 k1 vss vss nmos_lvt l=20n nfin=2
Np1 vp k2 vdd vdd pmos_lvt l=20n nfin=6         $ drives 17 footers
Np2 p q5 vp vdd pmos_lvt l=20n nfin=6
Np3 p k2 vss vss nmos_lvt l=20n nfin=2
Np4 p q5 vss vss nmos_lvt l=20n nfin=10         $ closing edge sets the sampling instant, ten fins centre the first step

* direction, a mutual-exclusion latch
Nm1 ma up vdd vdd pmos_lvt l=20n nfin=1
Nm2 ma mb vdd vdd pmos_lvt l=20n nfin=1
Nm3 ma up wa vss nmos_lvt l=20n nfin=1
Nm4 wa mb vss vss nmos_lvt l=20n nfin=1
Nm5 mb dn vdd vdd pmos_lvt l=20n nfin=1
Nm6 mb ma vdd vdd pmos_lvt l=20n nfin=1
Nm7 mb dn wb vss nmos_lvt l=20n nfin=1
Nm8 wb ma vss vss nmos_lvt l=20n nfin=1

* direction sampler, with a footer each because ma and mb rest high together
Nw0 y0 p vss vss nmos_lvt l=20n nfin=3
Nv0 z0 p vss vss nmos_lvt l=20n nfin=3
Nf0 n0 mb y0 vss nmos_lvt l=20n nfin=3
Ng0 o0 ma z0 vss nmos_lvt l=20n nfin=3
Nh0p o0 n0 vdd vdd pmos_lvt l=20n nfin=1
Nh0n o0 n0 vss vss nmos_lvt l=20n nfin=1
Nj0p n0 o0 vdd vdd pmos_lvt l=20n nfin=1
Nj0n n0 o0 vss vss nmos_lvt l=20n nfin=1
Nt0p lead n0 vdd vdd pmos_lvt l=20n nfin=1
Nt0n lead n0 vss vss nmos_lvt l=20n nfin=1

* stage 1
Ni1p m1 l0 vdd vdd pmos_lvt l=20n nfin=3        $ two stages set the lsb
Ni1n m1 l0 vss vss nmos_lvt l=20n nfin=3
Nl1p l1 m1 vdd vdd pmos_lvt l=20n nfin=4
Nl1n l1 m1 vss vss nmos_lvt l=20n nfin=4
Nw1 y1 p vss vss nmos_lvt l=20n nfin=3          $ write must beat the latch pmos
Nf1 n1 l1 y1 vss nmos_lvt l=20n nfin=3
Ng1 o1 m2 y1 vss nmos_lvt l=20n nfin=3
Nh1p o1 n1 vdd vdd pmos_lvt l=20n nfin=1        $ one fin, so the write wins
Nh1n o1 n1 vss vss nmos_lvt l=20n nfin=1
Nj1p n1 o1 vdd vdd pmos_lvt l=20n nfin=1
Nj1n n1 o1 vss vss nmos_lvt l=20n nfin=1
Nt1p t0 n1 vdd vdd pmos_lvt l=20n nfin=1        $ keeps the bridge load off the latch
Nt1n t0 n1 vss vss nmos_lvt l=20n nfin=1

* first inverter of stage 2, the complement of tap 1 for its sampler
Ni2p m2 l1 vdd vdd pmos_lvt l=20n nfin=3
Ni2n m2 l1 vss vss nmos_lvt l=20n nfin=3

* footers of the samplers of stages 2 to 16, here so that the front alone carries the
* whole load of the window
Nw2 y2 p vss vss nmos_lvt l=20n nfin=3          $ as nw1, one for each sampler
Nw3 y3 p vss vss nmos_lvt l=20n nfin=3
Nw4 y4 p vss vss nmos_lvt l=20n nfin=3
Nw5 y5 p vss vss nmos_lvt l=20n nfin=3
Nw6 y6 p vss vss nmos_lvt l=20n nfin=3
Nw7 y7 p vss vss nmos_lvt l=20n nfin=3
Nw8 y8 p vss vss nmos_lvt l=20n nfin=3
Nw9 y9 p vss vss nmos_lvt l=20n nfin=3
Nw10 y10 p vss vss nmos_lvt l=20n nfin=3
Nw11 y11 p vss vss nmos_lvt l=20n nfin=3
Nw12 y12 p vss vss nmos_lvt l=20n nfin=3
Nw13 y13 p vss vss nmos_lvt l=20n nfin=3
Nw14 y14 p vss vss nmos_lvt l=20n nfin=3
Nw15 y15 p vss vss nmos_lvt l=20n nfin=3
Nw16 y16 p vss vss nmos_lvt l=20n nfin=3

* wire loads
Cw1 ua vss {cwire*cfactor}
Cw2 ud vss {cwire*cfactor}
Cw3 sb vss {cwire*cfactor}
Cw4 sd1 vss {cwire*cfactor}
Cw5 sd2 vss {cwire*cfactor}
Cw6 sd3 vss {cwire*cfactor}
Cw7 sd4 vss {cwire*cfactor}
Cw8 l0 vss {cwire*cfactor}
Cw9 qb vss {cwire*cfactor}
Cw10 ub vss {cwire*cfactor}
Cw11 vb vss {cwire*cfactor}
Cw12 q1 vss {cwire*cfactor}
Cw13 q2 vss {cwire*cfactor}
Cw14 q3 vss {cwire*cfactor}
Cw15 q4 vss {cwire*cfactor}
Cw16 q5 vss {cwire*cfactor}
Cw17 k1 vss {cwire*cfactor}
Cw18 k2 vss {cwire*cfactor}
Cw19 vp vss {cwire*cfactor}
Cw20 p vss {cwire*cfactor}
Cw21 ma vss {cwire*cfactor}
Cw22 wa vss {cwire*cfactor}
Cw23 mb vss {cwire*cfactor}
Cw24 wb vss {cwire*cfactor}
Cw25 n0 vss {cwire*cfactor}
Cw26 o0 vss {cwire*cfactor}
Cw27 y0 vss {cwire*cfactor}
Cw28 z0 vss {cwire*cfactor}
Cw29 lead vss {cwire*cfactor}
Cw30 m1 vss {cwire*cfactor}
Cw31 l1 vss {cwire*cfactor}
Cw32 n1 vss {cwire*cfactor}
Cw33 o1 vss {cwire*cfactor}
Cw34 y1 vss {cwire*cfactor}
Cw35 t0 vss {cwire*cfactor}
Cw36 m2 vss {cwire*cfactor}
Cw40 y2 vss {cwire*cfactor}
Cw46 y3 vss {cwire*cfactor}
Cw52 y4 vss {cwire*cfactor}
Cw58 y5 vss {cwire*cfactor}
Cw64 y6 vss {cwire*cfactor}
Cw70 y7 vss {cwire*cfactor}
Cw76 y8 vss {cwire*cfactor}
Cw82 y9 vss {cwire*cfactor}
Cw88 y10 vss {cwire*cfactor}
Cw94 y11 vss {cwire*cfactor}
Cw100 y12 vss {cwire*cfactor}
Cw106 y13 vss {cwire*cfactor}
Cw112 y14 vss {cwire*cfactor}
Cw118 y15 vss {cwire*cfactor}
Cw124 y16 vss {cwire*cfactor}
.ends tdc_front

* stages 2 to 16 of the line, each with the sizes and reasons of stage 1
.subckt tdc_tail vdd vss m2 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* stage 2
Nl2p l2 m2 vdd vdd pmos_lvt l=20n nfin=4
Nl2n l2 m2 vss vss nmos_lvt l=20n nfin=4
Nf2 n2 l2 y2 vss nmos_lvt l=20n nfin=3
Ng2 o2 m3 y2 vss nmos_lvt l=20n nfin=3
Nh2p o2 n2 vdd vdd pmos_lvt l=20n nfin=1
Nh2n o2 n2 vss vss nmos_lvt l=20n nfin=1
Nj2p n2 o2 vdd vdd pmos_lvt l=20n nfin=1
Nj2n n2 o2 vss vss nmos_lvt l=20n nfin=1
Nt2p t1 n2 vdd vdd pmos_lvt l=20n nfin=1
Nt2n t1 n2 vss vss nmos_lvt l=20n nfin=1

* stage 3
Ni3p m3 l2 vdd vdd pmos_lvt l=20n nfin=3
Ni3n m3 l2 vss vss nmos_lvt l=20n nfin=3
Nl3p l3 m3 vdd vdd pmos_lvt l=20n nfin=4
Nl3n l3 m3 vss vss nmos_lvt l=20n nfin=4
Nf3 n3 l3 y3 vss nmos_lvt l=20n nfin=3
Ng3 o3 m4 y3 vss nmos_lvt l=20n nfin=3
Nh3p o3 n3 vdd vdd pmos_lvt l=20n nfin=1
Nh3n o3 n3 vss vss nmos_lvt l=20n nfin=1
Nj3p n3 o3 vdd vdd pmos_lvt l=20n nfin=1
Nj3n n3 o3 vss vss nmos_lvt l=20n nfin=1
Nt3p t2 n3 vdd vdd pmos_lvt l=20n nfin=1
Nt3n t2 n3 vss vss nmos_lvt l=20n nfin=1

* stage 4
Ni4p m4 l3 vdd vdd pmos_lvt l=20n nfin=3
Ni4n m4 l3 vss vss nmos_lvt l=20n nfin=3
Nl4p l4 m4 vdd vdd pmos_lvt l=20n nfin=4
Nl4n l4 m4 vss vss nmos_lvt l=20n nfin=4
Nf4 n4 l4 y4 vss nmos_lvt l=20n nfin=3
Ng4 o4 m5 y4 vss nmos_lvt l=20n nfin=3
Nh4p o4 n4 vdd vdd pmos_lvt l=20n nfin=1
Nh4n o4 n4 vss vss nmos_lvt l=20n nfin=1
Nj4p n4 o4 vdd vdd pmos_lvt l=20n nfin=1
Nj4n n4 o4 vss vss nmos_lvt l=20n nfin=1
Nt4p t3 n4 vdd vdd pmos_lvt l=20n nfin=1
Nt4n t3 n4 vss vss nmos_lvt l=20n nfin=1

* stage 5
Ni5p m5 l4 vdd vdd pmos_lvt l=20n nfin=3
Ni5n m5 l4 vss vss nmos_lvt l=20n nfin=3
Nl5p l5 m5 vdd vdd pmos_lvt l=20n nfin=4
Nl5n l5 m5 vss vss nmos_lvt l=20n nfin=4
Nf5 n5 l5 y5 vss nmos_lvt l=20n nfin=3
Ng5 o5 m6 y5 vss nmos_lvt l=20n nfin=3
Nh5p o5 n5 vdd vdd pmos_lvt l=20n nfin=1
Nh5n o5 n5 vss vss nmos_lvt l=20n nfin=1
Nj5p n5 o5 vdd vdd pmos_lvt l=20n nfin=1
Nj5n n5 o5 vss vss nmos_lvt l=20n nfin=1
Nt5p t4 n5 vdd vdd pmos_lvt l=20n nfin=1
Nt5n t4 n5 vss vss nmos_lvt l=20n nfin=1

* stage 6
Ni6p m6 l5 vdd vdd pmos_lvt l=20n nfin=3
Ni6n m6 l5 vss vss nmos_lvt l=20n nfin=3
Nl6p l6 m6 vdd vdd pmos_lvt l=20n nfin=4
Nl6n l6 m6 vss vss nmos_lvt l=20n nfin=4
Nf6 n6 l6 y6 vss nmos_lvt l=20n nfin=3
Ng6 o6 m7 y6 vss nmos_lvt l=20n nfin=3
Nh6p o6 n6 vdd vdd pmos_lvt l=20n nfin=1
Nh6n o6 n6 vss vss nmos_lvt l=20n nfin=1
Nj6p n6 o6 vdd vdd pmos_lvt l=20n nfin=1
Nj6n n6 o6 vss vss nmos_lvt l=20n nfin=1
Nt6p t5 n6 vdd vdd pmos_lvt l=20n nfin=1
Nt6n t5 n6 vss vss nmos_lvt l=20n nfin=1

* stage 7
Ni7p m7 l6 vdd vdd pmos_lvt l=20n nfin=3
Ni7n m7 l6 vss vss nmos_lvt l=20n nfin=3
Nl7p l7 m7 vdd vdd pmos_lvt l=20n nfin=4
Nl7n l7 m7 vss vss nmos_lvt l=20n nfin=4
Nf7 n7 l7 y7 vss nmos_lvt l=20n nfin=3
Ng7 o7 m8 y7 vss nmos_lvt l=20n nfin=3
Nh7p o7 n7 vdd vdd pmos_lvt l=20n nfin=1
Nh7n o7 n7 vss vss nmos_lvt l=20n nfin=1
Nj7p n7 o7 vdd vdd pmos_lvt l=20n nfin=1
Nj7n n7 o7 vss vss nmos_lvt l=20n nfin=1
Nt7p t6 n7 vdd vdd pmos_lvt l=20n nfin=1
Nt7n t6 n7 vss vss nmos_lvt l=20n nfin=1

* stage 8
Ni8p m8 l7 vdd vdd pmos_lvt l=20n nfin=3
Ni8n m8 l7 vss vss nmos_lvt l=20n nfin=3
Nl8p l8 m8 vdd vdd pmos_lvt l=20n nfin=4
Nl8n l8 m8 vss vss nmos_lvt l=20n nfin=4
Nf8 n8 l8 y8 vss nmos_lvt l=20n nfin=3
Ng8 o8 m9 y8 vss nmos_lvt l=20n nfin=3
Nh8p o8 n8 vdd vdd pmos_lvt l=20n nfin=1
Nh8n o8 n8 vss vss nmos_lvt l=20n nfin=1
Nj8p n8 o8 vdd vdd pmos_lvt l=20n nfin=1
Nj8n n8 o8 vss vss nmos_lvt l=20n nfin=1
Nt8p t7 n8 vdd vdd pmos_lvt l=20n nfin=1
Nt8n t7 n8 vss vss nmos_lvt l=20n nfin=1

* stage 9
Ni9p m9 l8 vdd vdd pmos_lvt l=20n nfin=3
Ni9n m9 l8 vss vss nmos_lvt l=20n nfin=3
Nl9p l9 m9 vdd vdd pmos_lvt l=20n nfin=4
Nl9n l9 m9 vss vss nmos_lvt l=20n nfin=4
Nf9 n9 l9 y9 vss nmos_lvt l=20n nfin=3
Ng9 o9 m10 y9 vss nmos_lvt l=20n nfin=3
Nh9p o9 n9 vdd vdd pmos_lvt l=20n nfin=1
Nh9n o9 n9 vss vss nmos_lvt l=20n nfin=1
Nj9p n9 o9 vdd vdd pmos_lvt l=20n nfin=1
Nj9n n9 o9 vss vss nmos_lvt l=20n nfin=1
Nt9p t8 n9 vdd vdd pmos_lvt l=20n nfin=1
Nt9n t8 n9 vss vss nmos_lvt l=20n nfin=1

* stage 10
Ni10p m10 l9 vdd vdd pmos_lvt l=20n nfin=3
Ni10n m10 l9 vss vss nmos_lvt l=20n nfin=3
Nl10p l10 m10 vdd vdd pmos_lvt l=20n nfin=4
Nl10n l10 m10 vss vss nmos_lvt l=20n nfin=4
Nf10 n10 l10 y10 vss nmos_lvt l=20n nfin=3
Ng10 o10 m11 y10 vss nmos_lvt l=20n nfin=3
Nh10p o10 n10 vdd vdd pmos_lvt l=20n nfin=1
Nh10n o10 n10 vss vss nmos_lvt l=20n nfin=1
Nj10p n10 o10 vdd vdd pmos_lvt l=20n nfin=1
Nj10n n10 o10 vss vss nmos_lvt l=20n nfin=1
Nt10p t9 n10 vdd vdd pmos_lvt l=20n nfin=1
Nt10n t9 n10 vss vss nmos_lvt l=20n nfin=1

* stage 11
Ni11p m11 l10 vdd vdd pmos_lvt l=20n nfin=3
Ni11n m11 l10 vss vss nmos_lvt l=20n nfin=3
Nl11p l11 m11 vdd vdd pmos_lvt l=20n nfin=4
Nl11n l11 m11 vss vss nmos_lvt l=20n nfin=4
Nf11 n11 l11 y11 vss nmos_lvt l=20n nfin=3
Ng11 o11 m12 y11 vss nmos_lvt l=20n nfin=3
Nh11p o11 n11 vdd vdd pmos_lvt l=20n nfin=1
Nh11n o11 n11 vss vss nmos_lvt l=20n nfin=1
Nj11p n11 o11 vdd vdd pmos_lvt l=20n nfin=1
Nj11n n11 o11 vss vss nmos_lvt l=20n nfin=1
Nt11p t10 n11 vdd vdd pmos_lvt l=20n nfin=1
Nt11n t10 n11 vss vss nmos_lvt l=20n nfin=1

* stage 12
Ni12p m12 l11 vdd vdd pmos_lvt l=20n nfin=3
Ni12n m12 l11 vss vss nmos_lvt l=20n nfin=3
Nl12p l12 m12 vdd vdd pmos_lvt l=20n nfin=4
Nl12n l12 m12 vss vss nmos_lvt l=20n nfin=4
Nf12 n12 l12 y12 vss nmos_lvt l=20n nfin=3
Ng12 o12 m13 y12 vss nmos_lvt l=20n nfin=3
Nh12p o12 n12 vdd vdd pmos_lvt l=20n nfin=1
Nh12n o12 n12 vss vss nmos_lvt l=20n nfin=1
Nj12p n12 o12 vdd vdd pmos_lvt l=20n nfin=1
Nj12n n12 o12 vss vss nmos_lvt l=20n nfin=1
Nt12p t11 n12 vdd vdd pmos_lvt l=20n nfin=1
Nt12n t11 n12 vss vss nmos_lvt l=20n nfin=1

* stage 13
Ni13p m13 l12 vdd vdd pmos_lvt l=20n nfin=3
Ni13n m13 l12 vss vss nmos_lvt l=20n nfin=3
Nl13p l13 m13 vdd vdd pmos_lvt l=20n nfin=4
Nl13n l13 m13 vss vss nmos_lvt l=20n nfin=4
Nf13 n13 l13 y13 vss nmos_lvt l=20n nfin=3
Ng13 o13 m14 y13 vss nmos_lvt l=20n nfin=3
Nh13p o13 n13 vdd vdd pmos_lvt l=20n nfin=1
Nh13n o13 n13 vss vss nmos_lvt l=20n nfin=1
Nj13p n13 o13 vdd vdd pmos_lvt l=20n nfin=1
Nj13n n13 o13 vss vss nmos_lvt l=20n nfin=1
Nt13p t12 n13 vdd vdd pmos_lvt l=20n nfin=1
Nt13n t12 n13 vss vss nmos_lvt l=20n nfin=1

* stage 14
Ni14p m14 l13 vdd vdd pmos_lvt l=20n nfin=3
Ni14n m14 l13 vss vss nmos_lvt l=20n nfin=3
Nl14p l14 m14 vdd vdd pmos_lvt l=20n nfin=4
Nl14n l14 m14 vss vss nmos_lvt l=20n nfin=4
Nf14 n14 l14 y14 vss nmos_lvt l=20n nfin=3
Ng14 o14 m15 y14 vss nmos_lvt l=20n nfin=3
Nh14p o14 n14 vdd vdd pmos_lvt l=20n nfin=1
Nh14n o14 n14 vss vss nmos_lvt l=20n nfin=1
Nj14p n14 o14 vdd vdd pmos_lvt l=20n nfin=1
Nj14n n14 o14 vss vss nmos_lvt l=20n nfin=1
Nt14p t13 n14 vdd vdd pmos_lvt l=20n nfin=1
Nt14n t13 n14 vss vss nmos_lvt l=20n nfin=1

* stage 15
Ni15p m15 l14 vdd vdd pmos_lvt l=20n nfin=3
Ni15n m15 l14 vss vss nmos_lvt l=20n nfin=3
Nl15p l15 m15 vdd vdd pmos_lvt l=20n nfin=4
Nl15n l15 m15 vss vss nmos_lvt l=20n nfin=4
Nf15 n15 l15 y15 vss nmos_lvt l=20n nfin=3
Ng15 o15 m16 y15 vss nmos_lvt l=20n nfin=3
Nh15p o15 n15 vdd vdd pmos_lvt l=20n nfin=1
Nh15n o15 n15 vss vss nmos_lvt l=20n nfin=1
Nj15p n15 o15 vdd vdd pmos_lvt l=20n nfin=1
Nj15n n15 o15 vss vss nmos_lvt l=20n nfin=1
Nt15p t14 n15 vdd vdd pmos_lvt l=20n nfin=1
Nt15n t14 n15 vss vss nmos_lvt l=20n nfin=1

* stage 16
Ni16p m16 l15 vdd vdd pmos_lvt l=20n nfin=3
Ni16n m16 l15 vss vss nmos_lvt l=20n nfin=3
Nl16p l16 m16 vdd vdd pmos_lvt l=20n nfin=4
Nl16n l16 m16 vss vss nmos_lvt l=20n nfin=4
Nf16 n16 l16 y16 vss nmos_lvt l=20n nfin=3
Ng16 o16 m17 y16 vss nmos_lvt l=20n nfin=3
Nh16p o16 n16 vdd vdd pmos_lvt l=20n nfin=1
Nh16n o16 n16 vss vss nmos_lvt l=20n nfin=1
Nj16p n16 o16 vdd vdd pmos_lvt l=20n nfin=1
Nj16n n16 o16 vss vss nmos_lvt l=20n nfin=1
Nt16p t15 n16 vdd vdd pmos_lvt l=20n nfin=1
Nt16n t15 n16 vss vss nmos_lvt l=20n nfin=1

* complement of the last tap
Ni17p m17 l16 vdd vdd pmos_lvt l=20n nfin=3
Ni17n m17 l16 vss vss nmos_lvt l=20n nfin=3

* wire loads
Cw37 l2 vss {cwire*cfactor}
Cw38 n2 vss {cwire*cfactor}
Cw39 o2 vss {cwire*cfactor}
Cw41 t1 vss {cwire*cfactor}
Cw42 m3 vss {cwire*cfactor}
Cw43 l3 vss {cwire*cfactor}
Cw44 n3 vss {cwire*cfactor}
Cw45 o3 vss {cwire*cfactor}
Cw47 t2 vss {cwire*cfactor}
Cw48 m4 vss {cwire*cfactor}
Cw49 l4 vss {cwire*cfactor}
Cw50 n4 vss {cwire*cfactor}
Cw51 o4 vss {cwire*cfactor}
Cw53 t3 vss {cwire*cfactor}
Cw54 m5 vss {cwire*cfactor}
Cw55 l5 vss {cwire*cfactor}
Cw56 n5 vss {cwire*cfactor}
Cw57 o5 vss {cwire*cfactor}
Cw59 t4 vss {cwire*cfactor}
Cw60 m6 vss {cwire*cfactor}
Cw61 l6 vss {cwire*cfactor}
Cw62 n6 vss {cwire*cfactor}
Cw63 o6 vss {cwire*cfactor}
Cw65 t5 vss {cwire*cfactor}
Cw66 m7 vss {cwire*cfactor}
Cw67 l7 vss {cwire*cfactor}
Cw68 n7 vss {cwire*cfactor}
Cw69 o7 vss {cwire*cfactor}
Cw71 t6 vss {cwire*cfactor}
Cw72 m8 vss {cwire*cfactor}
Cw73 l8 vss {cwire*cfactor}
Cw74 n8 vss {cwire*cfactor}
Cw75 o8 vss {cwire*cfactor}
Cw77 t7 vss {cwire*cfactor}
Cw78 m9 vss {cwire*cfactor}
Cw79 l9 vss {cwire*cfactor}
Cw80 n9 vss {cwire*cfactor}
Cw81 o9 vss {cwire*cfactor}
Cw83 t8 vss {cwire*cfactor}
Cw84 m10 vss {cwire*cfactor}
Cw85 l10 vss {cwire*cfactor}
Cw86 n10 vss {cwire*cfactor}
Cw87 o10 vss {cwire*cfactor}
Cw89 t9 vss {cwire*cfactor}
Cw90 m11 vss {cwire*cfactor}
Cw91 l11 vss {cwire*cfactor}
Cw92 n11 vss {cwire*cfactor}
Cw93 o11 vss {cwire*cfactor}
Cw95 t10 vss {cwire*cfactor}
Cw96 m12 vss {cwire*cfactor}
Cw97 l12 vss {cwire*cfactor}
Cw98 n12 vss {cwire*cfactor}
Cw99 o12 vss {cwire*cfactor}
Cw101 t11 vss {cwire*cfactor}
Cw102 m13 vss {cwire*cfactor}
Cw103 l13 vss {cwire*cfactor}
Cw104 n13 vss {cwire*cfactor}
Cw105 o13 vss {cwire*cfactor}
Cw107 t12 vss {cwire*cfactor}
Cw108 m14 vss {cwire*cfactor}
Cw109 l14 vss {cwire*cfactor}
Cw110 n14 vss {cwire*cfactor}
Cw111 o14 vss {cwire*cfactor}
Cw113 t13 vss {cwire*cfactor}
Cw114 m15 vss {cwire*cfactor}
Cw115 l15 vss {cwire*cfactor}
Cw116 n15 vss {cwire*cfactor}
Cw117 o15 vss {cwire*cfactor}
Cw119 t14 vss {cwire*cfactor}
Cw120 m16 vss {cwire*cfactor}
Cw121 l16 vss {cwire*cfactor}
Cw122 n16 vss {cwire*cfactor}
Cw123 o16 vss {cwire*cfactor}
Cw125 t15 vss {cwire*cfactor}
Cw126 m17 vss {cwire*cfactor}
.ends tdc_tail

* the mismatch run of the model bench simulates the front alone
.subckt tdc vdd vss up dn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lead
xfront vdd vss up dn p m2 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 t0 lead tdc_front
xtail vdd vss m2 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 tdc_tail
.ends tdc
