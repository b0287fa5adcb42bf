* paltick analog top
.include bdco.sp
.include pfd.sp
.include tdc.sp
.include div.sp
.include bias.sp
.include coast.sp
.include clkbuf.sp
.include clkgate.sp

.subckt paltick vdd vss ref ben en oe qen p0 p1 p2 c0 c1 c2 m0 m1 m2 m3 m4 m5 m6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lead q0 q1 fb clk_out

* enables held while the gate closes, then oscillator and restorer
xcoast vdd vss ben en ben_held en_held coast
xbias vdd vss ben_held vbn bias
xdco vdd vss vbn en_held c0 c1 c2 m0 m1 m2 m3 m4 m5 m6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 tap bdco
xbuf vdd vss en_held tap ck clkbuf

* feedback and detector
xdiv vdd vss en ck p0 p1 p2 qen fb q0 q1 div
xpfd vdd vss ref fb up dn pfd
xtdc vdd vss up dn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lead tdc

* output
xgate vdd vss en_held ck oe clk_out clkgate

Cwbenheld ben_held vss {cwire*cfactor}
Cwenheld en_held vss {cwire*cfactor}
Cwvbn vbn vss {cwire*cfactor}
Cwtap tap vss {cwire*cfactor}
Cwck ck vss {cwire*cfactor}
Cwfb fb vss {cwire*cfactor}
Cwup up vss {cwire*cfactor}
Cwdn dn vss {cwire*cfactor}
.ends paltick
