* enable hold of the oscillator
.subckt coast vdd vss ben en ben_held en_held

* en_held for the network, ring, restorer and gate
* it follows a rise of en at once and a fall 5 to 11 ns later, so that the ring keeps running while
* the gate closes on the fall of oe that comes with a reset
Npi enb en vdd vdd pmos_lvt l=20n nfin=1          $ minimum, so en and ben each load the logic by under 1 ff
Nni enb en vss vss nmos_lvt l=20n nfin=1
Npc hold enb vdd vdd pmos_lvt l=20n nfin=4         $ charges ch in about 50 ps, so en_held rises with en
Nnc drain enb vss vss nmos_lvt l=20n nfin=1        $ minimum, rh sets the discharge
Rh hold drain {500k*rfactor}                       $ about 8 ns to the trip at tt, several times the gate's closing
Ch hold vss {20f*cfactor}
Npb heldb hold vdd vdd pmos_lvt l=20n nfin=1       $ minimum, a light load on ch and little current through the slow crossing
Nnb heldb hold vss vss nmos_lvt l=20n nfin=1
Npo en_held heldb vdd vdd pmos_lvt l=20n nfin=8    $ the network's 28-fin enable inverter and 18 fins elsewhere
Nno en_held heldb vss vss nmos_lvt l=20n nfin=6

* ben_held for the bias, held 1.5 times as long so that vbn outlasts the ring
Nbpi benb ben vdd vdd pmos_lvt l=20n nfin=1
Nbni benb ben vss vss nmos_lvt l=20n nfin=1
Nbpc bhold benb vdd vdd pmos_lvt l=20n nfin=4      $ as npc, so ben_held rises with ben
Nbnc bdrain benb vss vss nmos_lvt l=20n nfin=1
Rbh bhold bdrain {750k*rfactor}                    $ 1.5 times rh with the same capacitor
Cbh bhold vss {20f*cfactor}
Nbpb bheldb bhold vdd vdd pmos_lvt l=20n nfin=1
Nbnb bheldb bhold vss vss nmos_lvt l=20n nfin=1
Nbpo ben_held bheldb vdd vdd pmos_lvt l=20n nfin=2  $ three fins of the bias's enable
Nbno ben_held bheldb vss vss nmos_lvt l=20n nfin=2

Cw1 enb vss {cwire*cfactor}
Cw2 hold vss {cwire*cfactor}
Cw3 drain vss {cwire*cfactor}
Cw4 heldb vss {cwire*cfactor}
Cw5 benb vss {cwire*cfactor}
Cw6 bhold vss {cwire*cfactor}
Cw7 bdrain vss {cwire*cfactor}
Cw8 bheldb vss {cwire*cfactor}
.ends coast
