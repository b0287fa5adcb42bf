* paltick bands testbench, oscillator biased and loaded as in the loop
.include header.spice
.include netlist.spice
.include point.spice

* supply and enables
Vdd vdd 0 {vdd+dv}
Rben ben vdd {100*rfactor}
Ren en vdd {100*rfactor}

* oscillator, bias and restorer
xbias vdd 0 ben vbn bias
xdco vdd 0 vbn en c0 c1 c2 m0 m1 m2 m3 m4 m5 m6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 tap bdco
xbuf vdd 0 en tap ck clkbuf

* ck load, the gate fins on ck in div (12 p, 12 n) and clkgate (6 p, 9 n)
Npdiv ckdiv ck vdd vdd pmos_lvt l=20n nfin=12
Nndiv ckdiv ck 0 0 nmos_lvt l=20n nfin=12
Npgate ckgate ck vdd vdd pmos_lvt l=20n nfin=6
Nngate ckgate ck 0 0 nmos_lvt l=20n nfin=9

* wire loads
Cwvbn vbn 0 {cwire*cfactor}
Cwtap tap 0 {cwire*cfactor}
Cwck ck 0 {cwire*cfactor}
Cwen en 0 {cwire*cfactor}
Cwben ben 0 {cwire*cfactor}
Cwdiv ckdiv 0 {cwire*cfactor}
Cwgate ckgate 0 {cwire*cfactor}

.options method=trap
.save {saved}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage all
wrdata waves.txt {vectors}
quit
.endc
.end
