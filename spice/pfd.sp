* dynamic phase-frequency detector
.subckt pfd vdd vss ref fb up dn

* up side, armed node au, output node bu
Nau1 hu ref vdd vdd pmos_lvt l=20n nfin=1      $ rearms while ref is low, no hurry
Nau2 au rst hu vdd pmos_lvt l=20n nfin=1
Nau3 au rst vss vss nmos_lvt l=20n nfin=1
Nbu1 bu au vdd vdd pmos_lvt l=20n nfin=2       $ sets the falling edge of up
Nbu2 bu ref ku vss nmos_lvt l=20n nfin=2       $ 2-stack, sets the rising edge of up
Nbu3 ku au vss vss nmos_lvt l=20n nfin=2
Nou1 up bu vdd vdd pmos_lvt l=20n nfin=2       $ drives the tdc front end
Nou2 up bu vss vss nmos_lvt l=20n nfin=2

* dn side, same as up
Nad1 hd fb vdd vdd pmos_lvt l=20n nfin=1
Nad2 ad rst hd vdd pmos_lvt l=20n nfin=1
Nad3 ad rst vss vss nmos_lvt l=20n nfin=1
Nbd1 bd ad vdd vdd pmos_lvt l=20n nfin=2
Nbd2 bd fb kd vss nmos_lvt l=20n nfin=2
Nbd3 kd ad vss vss nmos_lvt l=20n nfin=2
Nod1 dn bd vdd vdd pmos_lvt l=20n nfin=2
Nod2 dn bd vss vss nmos_lvt l=20n nfin=2

* keepers
* a divider stop holds fb high for as long as en is low, and the armed and output nodes would leak into a false
* edge. au and ad are held at both levels while their clock is high, bu and bd at both levels at all times.
Nku1 au bu vdd vdd pmos_rvt l=40n nfin=1       $ weak, the reset and the stack win
Nku2 au bu ju vss nmos_rvt l=40n nfin=1        $ weak, off while ref is low so it never fights the rearm
Nku3 ju ref vss vss nmos_rvt l=40n nfin=1
Nku4 bu up vdd vdd pmos_rvt l=40n nfin=1       $ weak inverter back from up
Nku5 bu up vss vss nmos_rvt l=40n nfin=1
Nkd1 ad bd vdd vdd pmos_rvt l=40n nfin=1
Nkd2 ad bd jd vss nmos_rvt l=40n nfin=1
Nkd3 jd fb vss vss nmos_rvt l=40n nfin=1
Nkd4 bd dn vdd vdd pmos_rvt l=40n nfin=1
Nkd5 bd dn vss vss nmos_rvt l=40n nfin=1

* reset when both outputs are high
Nr1 mr bu vdd vdd pmos_lvt l=20n nfin=2
Nr2 rs1 bd mr vdd pmos_lvt l=20n nfin=2
Nr3 rs1 bu vss vss nmos_lvt l=20n nfin=1
Nr4 rs1 bd vss vss nmos_lvt l=20n nfin=1

* reset delay, outlasts the tdc sampling window at every corner
Nr5 rs2 rs1 vdd vdd pmos_rvt l=40n nfin=1      $ same kind as the tdc window chain
Nr6 rs2 rs1 vss vss nmos_rvt l=40n nfin=1
Nr7 rs3 rs2 vdd vdd pmos_rvt l=40n nfin=1
Nr8 rs3 rs2 vss vss nmos_rvt l=40n nfin=1
Nr9 rs4 rs3 vdd vdd pmos_rvt l=40n nfin=1
Nr10 rs4 rs3 vss vss nmos_rvt l=40n nfin=1
Nr11 rs5 rs4 vdd vdd pmos_rvt l=40n nfin=1
Nr12 rs5 rs4 vss vss nmos_rvt l=40n nfin=1
Nr13 rs6 rs5 vdd vdd pmos_rvt l=40n nfin=1
Nr14 rs6 rs5 vss vss nmos_rvt l=40n nfin=1
Nr15 rs7 rs6 vdd vdd pmos_rvt l=40n nfin=1
Nr16 rs7 rs6 vss vss nmos_rvt l=40n nfin=1
Nr17 rs8 rs7 vdd vdd pmos_rvt l=40n nfin=1
Nr18 rs8 rs7 vss vss nmos_rvt l=40n nfin=1
Nr19 rst rs8 vdd vdd pmos_lvt l=20n nfin=2     $ drives four reset gates
Nr20 rst rs8 vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw1 hu vss {cwire*cfactor}
Cw2 au vss {cwire*cfactor}
Cw3 bu vss {cwire*cfactor}
Cw4 ku vss {cwire*cfactor}
Cw5 up vss {cwire*cfactor}
Cw6 hd vss {cwire*cfactor}
Cw7 ad vss {cwire*cfactor}
Cw8 bd vss {cwire*cfactor}
Cw9 kd vss {cwire*cfactor}
Cw10 dn vss {cwire*cfactor}
Cw11 mr vss {cwire*cfactor}
Cw12 rs1 vss {cwire*cfactor}
Cw13 rs2 vss {cwire*cfactor}
Cw14 rs3 vss {cwire*cfactor}
Cw15 rs4 vss {cwire*cfactor}
Cw16 rs5 vss {cwire*cfactor}
Cw17 rs6 vss {cwire*cfactor}
Cw18 rs7 vss {cwire*cfactor}
Cw19 rs8 vss {cwire*cfactor}
Cw20 rst vss {cwire*cfactor}
Cw21 ju vss {cwire*cfactor}
Cw22 jd vss {cwire*cfactor}
.ends pfd
