* ring clock restorer with an averaging loop from ck
.subckt clkbuf vdd vss en tap ck

* input low-pass and coupling
R1 tap p {10k*rfactor}                     $ with c1 and cc a pole near 2 ghz: x is never flat for long, even on the square tap of low bands
C1 p vss {4f*cfactor}
Cc p x {6f*cfactor}                        $ about 60 mv peak to peak at x at 3 ghz: the loop then cuts the ring's duty error 8 to 15 times

* averaging loop
Rf ck x {100k*rfactor}                     $ holds the mean of x at the mean of ck and settles in three to six periods

* first stage, 32 unit inverters in parallel
* the units are separate devices so that the trip point averages 64 threshold shifts (2.2 mv sigma).
* 24 of them have 2 nmos fins and 8 have 3, which puts the trip within 3 mv of vdd/2 at every corner.
Np1u0 y1 x vdd vdd pmos_lvt l=40n nfin=1   $ lvt against rvt at 40 nm: centred trip and high gain
Nn1u0 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u1 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u1 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u2 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u2 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u3 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u3 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u4 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u4 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u5 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u5 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u6 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u6 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u7 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u7 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u8 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u8 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u9 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u9 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u10 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u10 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u11 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u11 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u12 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u12 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u13 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u13 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u14 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u14 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u15 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u15 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u16 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u16 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u17 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u17 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u18 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u18 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u19 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u19 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u20 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u20 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u21 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u21 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u22 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u22 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u23 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u23 y1 x vss vss nmos_rvt l=40n nfin=2
Np1u24 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u24 y1 x vss vss nmos_rvt l=40n nfin=3
Np1u25 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u25 y1 x vss vss nmos_rvt l=40n nfin=3
Np1u26 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u26 y1 x vss vss nmos_rvt l=40n nfin=3
Np1u27 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u27 y1 x vss vss nmos_rvt l=40n nfin=3
Np1u28 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u28 y1 x vss vss nmos_rvt l=40n nfin=3
Np1u29 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u29 y1 x vss vss nmos_rvt l=40n nfin=3
Np1u30 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u30 y1 x vss vss nmos_rvt l=40n nfin=3
Np1u31 y1 x vdd vdd pmos_lvt l=40n nfin=1
Nn1u31 y1 x vss vss nmos_rvt l=40n nfin=3

* second stage
Np2 y2 y1 vdd vdd pmos_lvt l=20n nfin=2    $ restores y1 to full swing for the output stage
Nn2 y2 y1 vss vss nmos_lvt l=20n nfin=2

* output stage, a nor with stop so that ck rests low and the loop draws nothing while disabled
Np5 o stop vdd vdd pmos_lvt l=20n nfin=8    $ stacked pair, 8 fins each, matches the 5-fin pull-down
Np4 ck y2 o vdd pmos_lvt l=20n nfin=8
Nn4 ck y2 vss vss nmos_lvt l=20n nfin=5      $ divider, output gate and rf on ck
Nn5 ck stop vss vss nmos_lvt l=20n nfin=1     $ only holds ck low while stopped

* enable and input clamp
Npe enb en vdd vdd pmos_lvt l=20n nfin=1      $ enb is static while running
Nne enb en vss vss nmos_lvt l=20n nfin=1
Ncl x enb vss vss nmos_lvt l=20n nfin=2      $ holds x low while the ring is stopped

* start hold
* after en rises, ck stays low until the tap has risen once, and x is tied to y1 meanwhile so that it waits at
* the array's trip point. otherwise rf meets a flat tap with ck free and the loop oscillates on its own.
Nps wait en vdd vdd pmos_lvt l=20n nfin=1              $ minimum fins, wait and its keeper move once a start
Nts wait detb pull vss nmos_lvt l=20n nfin=2    $ full swing from the detector, beats the keeper at once
Nnk wait waitb pull vss nmos_lvt l=20n nfin=1
Nes pull en vss vss nmos_lvt l=20n nfin=2
Npk wait waitb vdd vdd pmos_lvt l=40n nfin=1   $ weak keeper against leakage while the ring is held
Npw waitb wait vdd vdd pmos_lvt l=20n nfin=1           $ minimum inverter, loads only wait
Nnw waitb wait vss vss nmos_lvt l=20n nfin=1
Nst1 stop en vdd vdd pmos_lvt l=20n nfin=1             $ minimum nand of en and waitb, drives the 1-fin nn5 and np5
Nst2 stop waitb vdd vdd pmos_lvt l=20n nfin=1
Nst3 stop en stack vss nmos_lvt l=20n nfin=1
Nst4 stack waitb vss vss nmos_lvt l=20n nfin=1
Nsb1 x en link vss nmos_slvt l=20n nfin=2     $ with nsb2 about 1/20 of rf, so x waits within 10 mv of the trip
Nsb2 link wait y1 vss nmos_slvt l=20n nfin=2

* tap detector
* the tap's steady peak is only 0.29 v in band 0, so a device on the tap alone loses to the keeper. this
* inverter trips at 0.15 to 0.21 v and is restored to full swing for nts.
Npd1 dm tap vdd vdd pmos_rvt l=40n nfin=1     $ two weak pull-ups in series keep the trip low
Npd2 det tap dm vdd pmos_rvt l=40n nfin=1
Nnd det tap vss vss nmos_slvt l=20n nfin=4     $ trip 0.15 to 0.21 v over the corners and crossings
Npv detb det vdd vdd pmos_lvt l=20n nfin=1             $ minimum inverter restores det for nts
Nnv detb det vss vss nmos_lvt l=20n nfin=1

Cw1 p vss {cwire*cfactor}
Cw2 x vss {cwire*cfactor}
Cw3 y1 vss {cwire*cfactor}
Cw4 y2 vss {cwire*cfactor}
Cw5 o vss {cwire*cfactor}
Cw6 enb vss {cwire*cfactor}
Cw7 wait vss {cwire*cfactor}
Cw8 waitb vss {cwire*cfactor}
Cw9 pull vss {cwire*cfactor}
Cw10 stop vss {cwire*cfactor}
Cw11 stack vss {cwire*cfactor}
Cw12 link vss {cwire*cfactor}
Cw13 dm vss {cwire*cfactor}
Cw14 det vss {cwire*cfactor}
Cw15 detb vss {cwire*cfactor}
.ends clkbuf
