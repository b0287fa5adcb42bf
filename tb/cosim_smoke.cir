paltick logic through d_cosim, bit map and build check

.param vdd=0.7

* stimulus: t has 12 lines high, ratio 12, band 22 (not a palindrome), preset 32.5 (520)
vhi hi 0 {vdd}
vlo lo 0 0
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 0 10n 0 10.02n {vdd})
vtrack track 0 pwl(0 0 84n 0 84.02n {vdd})
vlead lead 0 pwl(0 {vdd} 164n {vdd} 164.02n 0)
venable enable 0 pwl(0 0 52n 0 52.02n {vdd})

* input bridge, position k of the vector is din[k]
ain [ ref rst_n hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lead lo lo hi hi lo hi hi lo hi
+ lo lo lo hi lo lo lo lo lo hi track enable ]
+ [ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 ] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic, the output delay is the delay of the d_cosim model
alogic [ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 ]
+ [ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24
+ o25 o26 o27 o28 o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40 o41 o42 o43 o44 o45 o46 o47
+ o48 o49 o50 o51 o52 o53 o54 o55 o56 o57 o58 o59 o60 o61 o62 o63 o64 o65 o66 o67 o68 o69 o70
+ o71 o72 o73 o74 o75 o76 o77 o78 ] paltick_logic
.model paltick_logic d_cosim simulation="build/cosim/paltick_cosim.so" delay=10p

* output bridge, position k of the vector is dout[k]
aout [ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24
+ o25 o26 o27 o28 o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40 o41 o42 o43 o44 o45 o46 o47
+ o48 o49 o50 o51 o52 o53 o54 o55 o56 o57 o58 o59 o60 o61 o62 o63 o64 o65 o66 o67 o68 o69 o70
+ o71 o72 o73 o74 o75 o76 o77 o78 ]
+ [ c0 c1 c2 m0 m1 m2 m3 m4 m5 m6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40
+ f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 p0 p1
+ p2 en oe qen ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p

.control
tran 10p 240n
set wr_singlescale
set wr_vecnames
wrdata build/cosim/smoke.txt ref rst_n track lead enable c0 c1 c2 m0 m1 m2 m3 m4 m5 m6 f0 f1 f2
+ f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27
+ f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50
+ f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 p0 p1 p2 en oe qen
.endc

.end
