* logic output as the flow builds it
.subckt logic_driver vdd vss in out
Np out in vdd vdd pmos_slvt l=20n nfin=6    $ output stage of bufx2, the flow's port buffer, two 3-fin fingers
Nn out in vss vss nmos_slvt l=20n nfin=6
Cw out vss {cwire*cfactor}
.ends logic_driver
