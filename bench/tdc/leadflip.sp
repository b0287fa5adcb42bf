* pfd and tdc lead flip with the loop's edge shapes
.include header.spice
.include ../../spice/pfd.sp
.include ../../spice/tdc.sp
.include ../../spice/div.sp
.include stimulus.spice

* supplies, dut apart from the divider and the drivers
Vdut vdut 0 PWL(0 0 200p {vdd})
Vdiv vdiv 0 PWL(0 0 200p {vdd})
Vdrv vdrv 0 PWL(0 0 200p {vdd})

* ck at 3 ghz, held low while en is low as the clock restorer does
Nc1p cka cks vdrv vdrv pmos_lvt l=20n nfin=2
Nc1q cka en vdrv vdrv pmos_lvt l=20n nfin=2
Nc1n cka cks ska 0 nmos_lvt l=20n nfin=4
Nc1m ska en 0 0 nmos_lvt l=20n nfin=4
Nc2p ck cka vdrv vdrv pmos_lvt l=20n nfin=4      $ clkbuf output inverter
Nc2n ck cka 0 0 nmos_lvt l=20n nfin=5
Ren ens en {100*rfactor}
Rp2 vdiv p2 {100*rfactor}

* divider at n = 12, its fb straight into the pfd
Xdiv vdiv 0 en ck 0 0 p2 0 fb q0 q1 div

* device under test
Xpfd vdut 0 ref fb up dn pfd
Xtdc vdut 0 up dn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lead tdc

* bridge stand-ins on the outputs
Co0 t0 0 {0.5f*cfactor}
Co1 t1 0 {0.5f*cfactor}
Co2 t2 0 {0.5f*cfactor}
Co3 t3 0 {0.5f*cfactor}
Co4 t4 0 {0.5f*cfactor}
Co5 t5 0 {0.5f*cfactor}
Co6 t6 0 {0.5f*cfactor}
Co7 t7 0 {0.5f*cfactor}
Co8 t8 0 {0.5f*cfactor}
Co9 t9 0 {0.5f*cfactor}
Co10 t10 0 {0.5f*cfactor}
Co11 t11 0 {0.5f*cfactor}
Co12 t12 0 {0.5f*cfactor}
Co13 t13 0 {0.5f*cfactor}
Co14 t14 0 {0.5f*cfactor}
Co15 t15 0 {0.5f*cfactor}
Co16 lead 0 {0.5f*cfactor}
Cq0 q0 0 {0.5f*cfactor}
Cq1 q1 0 {0.5f*cfactor}

* bench wires
Cw1 cka 0 {cwire*cfactor}
Cw2 ck 0 {cwire*cfactor}
Cw3 fb 0 {cwire*cfactor}
Cw4 en 0 {cwire*cfactor}
Cw5 ska 0 {cwire*cfactor}

.options method=trap chgtol=1e-16 trtol=1
.control
set filetype=binary
run
write tran.raw v(ref) v(fb) v(up) v(dn) v(lead) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
.end
