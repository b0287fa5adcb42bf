paltick logic through d_cosim, bit map, register port and frequency counter

.param vdd=0.7

* no tdc response: t all low and lead alternating every cycle, as a loop dithering at zero, so the
* loop holds and the loop-gain calibration fails after the counts.
* RATIO 11 is written over the edge at 21 ns and CTRL 3 over the edge at 29 ns. STATUS is read
* throughout, then BAND_NOW, COUNT_STEP, BAND_STEP and COARSE_STEP from 9.20 us.
vhi hi 0 {vdd}
vlo lo 0 0
vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vlead lead 0 pulse(0 {vdd} 1n 20p 20p 3.98n 8n)
vrst rst_n 0 pwl(0 0 10n 0 10.02n {vdd})
vwe we 0 pwl(0 0 19n 0 19.02n {vdd} 23n {vdd} 23.02n 0 27n 0 27.02n {vdd} 31n {vdd} 31.02n 0)
va0 a0 0 pwl(0 0 19n 0 19.02n {vdd} 23n {vdd} 23.02n 0 9.20u 0 9.2002u {vdd} 9.32u {vdd} 9.3202u 0)
va1 a1 0 pwl(0 0 9.24u 0 9.2402u {vdd} 9.28u {vdd} 9.2802u 0 9.32u 0 9.3202u {vdd} 9.36u {vdd} 9.3602u 0)
va2 a2 0 pwl(0 0 9.28u 0 9.2802u {vdd} 9.36u {vdd} 9.3602u 0)
va3 a3 0 pwl(0 0 31n 0 31.02n {vdd})
vw0 w0 0 pwl(0 0 19n 0 19.02n {vdd} 31n {vdd} 31.02n 0)
vw1 w1 0 pwl(0 0 19n 0 19.02n {vdd} 31n {vdd} 31.02n 0)
vw2 w2 0 0
vw3 w3 0 pwl(0 0 19n 0 19.02n {vdd} 23n {vdd} 23.02n 0)

* input bridge, position k of the vector is din[k]; q0 and q1 come straight from the counter below
ain [ ref rst_n lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lead we a0 a1 a2 a3 w0 w1 w2 w3 lo
+ lo lo lo lo lo lo lo lo lo lo lo ]
+ [ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d21 d22 d23 d24 d25 d26
+ d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 ] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 q0 q1 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 ]
+ [ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24
+ o25 o26 o27 o28 o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40 o41 o42 o43 o44 o45 o46 o47
+ o48 o49 o50 o51 o52 o53 o54 o55 o56 o57 o58 o59 o60 o61 o62 o63 o64 o65 o66 o67 o68 o69 o70
+ o71 o72 o73 o74 o75 o76 o77 o78 o79 o80 o81 o82 o83 o84 o85 o86 o87 o88 o89 o90 o91 o92 o93
+ o94 o95 o96 ] paltick_logic
.model paltick_logic d_cosim simulation="build/cosim/paltick_logic.so" delay=10p

* output bridge, position k of the vector is dout[k]
aout [ o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24
+ o25 o26 o27 o28 o29 o30 o31 o32 o33 o34 o35 o36 o37 o38 o39 o40 o41 o42 o43 o44 o45 o46 o47
+ o48 o49 o50 o51 o52 o53 o54 o55 o56 o57 o58 o59 o60 o61 o62 o63 o64 o65 o66 o67 o68 o69 o70
+ o71 o72 o73 o74 o75 o76 o77 o78 o79 o80 o81 o82 o83 o84 o85 o86 o87 o88 o89 o90 o91 o92 o93
+ o94 o95 o96 ]
+ [ c0 c1 c2 m0 m1 m2 m3 m4 m5 m6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40
+ f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 p0 p1
+ p2 ben en oe qen_a locked r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p

* oscillator stand-in, 1.6328 GHz plus 90.3 MHz a band and 2.1 MHz a fine code, so N = 11 lands at
* band 12, fine word 16.0
bctl ctl 0 v = ( 8*(v(c0)+v(c1)+v(c2)) +v(m0) +v(m1) +v(m2) +v(m3) +v(m4) +v(m5) +v(m6)
+ +v(f0)/43 +v(f1)/43 +v(f2)/43 +v(f3)/43 +v(f4)/43 +v(f5)/43 +v(f6)/43 +v(f7)/43 +v(f8)/43
+ +v(f9)/43 +v(f10)/43 +v(f11)/43 +v(f12)/43 +v(f13)/43 +v(f14)/43 +v(f15)/43 +v(f16)/43
+ +v(f17)/43 +v(f18)/43 +v(f19)/43 +v(f20)/43 +v(f21)/43 +v(f22)/43 +v(f23)/43 +v(f24)/43
+ +v(f25)/43 +v(f26)/43 +v(f27)/43 +v(f28)/43 +v(f29)/43 +v(f30)/43 +v(f31)/43 +v(f32)/43
+ +v(f33)/43 +v(f34)/43 +v(f35)/43 +v(f36)/43 +v(f37)/43 +v(f38)/43 +v(f39)/43 +v(f40)/43
+ +v(f41)/43 +v(f42)/43 +v(f43)/43 +v(f44)/43 +v(f45)/43 +v(f46)/43 +v(f47)/43 +v(f48)/43
+ +v(f49)/43 +v(f50)/43 +v(f51)/43 +v(f52)/43 +v(f53)/43 +v(f54)/43 +v(f55)/43 +v(f56)/43
+ +v(f57)/43 +v(f58)/43 +v(f59)/43 +v(f60)/43 +v(f61)/43 +v(f62)/43) / {vdd}
aosc ctl ck osc
.model osc d_osc cntl_array=[0 40] freq_array=[1.6328e9 5.2448e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p

* gated two-bit counter of ck, q0 toggles while qen is high and q1 on each fall of q0
aone [ hi ] [ one ] bridge_one
.model bridge_one adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aq0 o79 ck null null q0 q0n counter
ainv q0 q0b inverter
aq1 one q0b null null q1 q1n counter
.model counter d_tff clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p
.model inverter d_inverter rise_delay=5p fall_delay=5p

.control
tran 0.5n 9.40u
linearize
set wr_singlescale
set wr_vecnames
wrdata build/cosim/logic_smoke.txt ref rst_n we a0 a1 a2 a3 ben en oe qen_a locked p0 p1 p2 c0
+ c1 c2 m0 m1 m2 m3 m4 m5 m6 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
.endc

.end
