* five-stage bootstrapped ring, 40 nm devices throughout for flicker
.subckt btro vreg vss vbn en tap

* stage 1, all sizes scaled together for 2.1 mW at 3 ghz
Np1a a1 tap vreg vreg pmos_slvt l=40n nfin=1092         $ drives both boost capacitors
Nn1a a1 tap vgnd vss nmos_slvt l=40n nfin=780
Cb1p a1 b1 {1.56p*cfactor}                              $ 5.6x the output load, lifts the high level by 0.4 vreg
Cb1n a1 c1 {1.56p*cfactor}                              $ pulls the low level 0.4 vreg below vss
Np1r vreg n1 b1 vreg pmos_slvt l=40n nfin=624           $ restores b while the output is low
Nn1r vgnd n1 c1 vss nmos_slvt l=40n nfin=624            $ restores c while the output is high
Np1o n1 tap b1 vreg pmos_slvt l=40n nfin=1248           $ output, driven beyond the rails
Nn1o n1 tap c1 vss nmos_slvt l=40n nfin=1248
Cw1a a1 vss {cwire*cfactor}
Cw1b b1 vss {cwire*cfactor}
Cw1c c1 vss {cwire*cfactor}
Cw1n n1 vss {cwire*cfactor}

* stage 2
Np2a a2 n1 vreg vreg pmos_slvt l=40n nfin=1092
Nn2a a2 n1 vgnd vss nmos_slvt l=40n nfin=780
Cb2p a2 b2 {1.56p*cfactor}
Cb2n a2 c2 {1.56p*cfactor}
Np2r vreg n2 b2 vreg pmos_slvt l=40n nfin=624
Nn2r vgnd n2 c2 vss nmos_slvt l=40n nfin=624
Np2o n2 n1 b2 vreg pmos_slvt l=40n nfin=1248
Nn2o n2 n1 c2 vss nmos_slvt l=40n nfin=1248
Cw2a a2 vss {cwire*cfactor}
Cw2b b2 vss {cwire*cfactor}
Cw2c c2 vss {cwire*cfactor}
Cw2n n2 vss {cwire*cfactor}

* stage 3
Np3a a3 n2 vreg vreg pmos_slvt l=40n nfin=1092
Nn3a a3 n2 vgnd vss nmos_slvt l=40n nfin=780
Cb3p a3 b3 {1.56p*cfactor}
Cb3n a3 c3 {1.56p*cfactor}
Np3r vreg n3 b3 vreg pmos_slvt l=40n nfin=624
Nn3r vgnd n3 c3 vss nmos_slvt l=40n nfin=624
Np3o n3 n2 b3 vreg pmos_slvt l=40n nfin=1248
Nn3o n3 n2 c3 vss nmos_slvt l=40n nfin=1248
Cw3a a3 vss {cwire*cfactor}
Cw3b b3 vss {cwire*cfactor}
Cw3c c3 vss {cwire*cfactor}
Cw3n n3 vss {cwire*cfactor}

* stage 4
Np4a a4 n3 vreg vreg pmos_slvt l=40n nfin=1092
Nn4a a4 n3 vgnd vss nmos_slvt l=40n nfin=780
Cb4p a4 b4 {1.56p*cfactor}
Cb4n a4 c4 {1.56p*cfactor}
Np4r vreg n4 b4 vreg pmos_slvt l=40n nfin=624
Nn4r vgnd n4 c4 vss nmos_slvt l=40n nfin=624
Np4o n4 n3 b4 vreg pmos_slvt l=40n nfin=1248
Nn4o n4 n3 c4 vss nmos_slvt l=40n nfin=1248
Cw4a a4 vss {cwire*cfactor}
Cw4b b4 vss {cwire*cfactor}
Cw4c c4 vss {cwire*cfactor}
Cw4n n4 vss {cwire*cfactor}

* stage 5
Np5a a5 n4 vreg vreg pmos_slvt l=40n nfin=1092
Nn5a a5 n4 vgnd vss nmos_slvt l=40n nfin=780
Cb5p a5 b5 {1.56p*cfactor}
Cb5n a5 c5 {1.56p*cfactor}
Np5r vreg tap b5 vreg pmos_slvt l=40n nfin=624
Nn5r vgnd tap c5 vss nmos_slvt l=40n nfin=624
Np5o tap n4 b5 vreg pmos_slvt l=40n nfin=1248
Nn5o tap n4 c5 vss nmos_slvt l=40n nfin=1248
Cw5a a5 vss {cwire*cfactor}
Cw5b b5 vss {cwire*cfactor}
Cw5c c5 vss {cwire*cfactor}

* footer
* no enable device here: the network's head switch cuts vreg while en is low, and the hold below stops the ring
Nfoot vgnd vbn vss vss nmos_lvt l=40n nfin=2940         $ light starving, vgnd near 0.1 vreg at 3 ghz, sized to keep the measured bands
Cwg vgnd vss {cwire*cfactor}
Cwt tap vss {cwire*cfactor}

* start hold
* the network empties vreg while en is low, so the ring has nothing to hold then and the hold runs from vreg.
* it cuts b1, the source of stage 1's pull-up, because a device on n1 would have to beat nfin=1248, and it
* ties the boosted nodes of stages 2 to 5 that face their output, because those float in a static chain and
* let it drift towards its symmetric point while vreg rises.
Npi enb en vreg vreg pmos_slvt l=20n nfin=1           $ only this pair loads the en pin
Nni enb en vss vss nmos_slvt l=20n nfin=1
Npr enr enb vreg vreg pmos_slvt l=20n nfin=1           $ minimum inverter, drives only the rc and the first nand
Nnr enr enb vss vss nmos_slvt l=20n nfin=1
Rlate enr late {100k*rfactor}                          $ releases 1 to 1.5 ns after en, once vreg is up
Clate late vss {10f*cfactor}
Npa wait enr vreg vreg pmos_slvt l=20n nfin=2          $ nand of enr and late, 2 fins so wait rises within the ring hold
Npb wait late vreg vreg pmos_slvt l=20n nfin=2
Nna wait enr stack vss nmos_slvt l=20n nfin=4          $ 4-fin stack matches the 2-fin pull-ups
Nnb stack late vss vss nmos_slvt l=20n nfin=4
Npm waitb wait vreg vreg pmos_slvt l=20n nfin=12      $ taper of about 5 a stage
Nnm waitb wait vss vss nmos_slvt l=20n nfin=12
Nph hold waitb vreg vreg pmos_slvt l=20n nfin=60       $ 60 fins drive the 500-fin hold device and the ties
Nnh hold waitb vss vss nmos_slvt l=20n nfin=60
Nhb b1 hold vss vss nmos_slvt l=20n nfin=500           $ b1 within 0.15 v of vss against np1r at vreg 0.5 v
Nhn n1 hold b1 vss nmos_lvt l=20n nfin=40              $ pulls n1 to the held b1; lvt stays off while n1 is boosted
Nh2 b2 waitb vreg vreg pmos_lvt l=20n nfin=100         $ lvt on the boosted nodes, which pass the rails by 0.4 vreg
Nh3 c3 hold vgnd vss nmos_lvt l=20n nfin=100
Nh4 b4 waitb vreg vreg pmos_lvt l=20n nfin=100
Nh5 c5 hold vgnd vss nmos_lvt l=20n nfin=100
Cwe1 enb vss {cwire*cfactor}
Cwe2 enr vss {cwire*cfactor}
Cwe3 late vss {cwire*cfactor}
Cwe4 wait vss {cwire*cfactor}
Cwe5 stack vss {cwire*cfactor}
Cwe6 waitb vss {cwire*cfactor}
Cwe7 hold vss {cwire*cfactor}
.ends btro
