* pfd and tdc transfer testbench
.include header.spice
.include ../../spice/pfd.sp
.include ../../spice/tdc.sp
.include stimulus.spice

* supplies, dut apart from the drivers
* the run starts from zero with uic and ramps the supplies, because the operating point either fails
* or leaves the tdc latches at their metastable point, and the pfd output nodes float while ref is low
Vdut vdut 0 PWL(0 0 200p {vdd})
Vdrv vdrv 0 PWL(0 0 200p {vdd})

* ref and fb drivers, two kit inverters behind each source
Nr1p ri rs vdrv vdrv pmos_lvt l=20n nfin=2
Nr1n ri rs 0 0 nmos_lvt l=20n nfin=2
Nr2p ref ri vdrv vdrv pmos_lvt l=20n nfin=2
Nr2n ref ri 0 0 nmos_lvt l=20n nfin=2
Nf1p fi fs vdrv vdrv pmos_lvt l=20n nfin=2
Nf1n fi fs 0 0 nmos_lvt l=20n nfin=2
Nf2p fb fi vdrv vdrv pmos_lvt l=20n nfin=2
Nf2n fb fi 0 0 nmos_lvt l=20n nfin=2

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

* bench wires
Cw1 ri 0 {cwire*cfactor}
Cw2 ref 0 {cwire*cfactor}
Cw3 fi 0 {cwire*cfactor}
Cw4 fb 0 {cwire*cfactor}

* tighter charge and truncation limits, because at the defaults a 20 ps step cap stops the run with a time step
* too small on a floating stack node, and the ref and fb edges move by up to 1 ps
.options method=trap chgtol=1e-16 trtol=1
.control
set filetype=binary
run
write tran.raw v(ref) v(fb) v(up) v(dn) v(xtdc.p) v(lead) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) i(vdut)
.endc
.end
