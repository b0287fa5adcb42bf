* dco stand-in, a verilog-a ring with a table of every band; the lines and en arrive as logic
.subckt bdco vdd vss vbn en c0 c1 c2 m0 m1 m2 m3 m4 m5 m6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 tap

* thermometer lines to binary: bit j of a thermometer count is the parity of its lines k 2^j - 1
afine0 [f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62] fb0 bdcoparity
afine1 [f1 f3 f5 f7 f9 f11 f13 f15 f17 f19 f21 f23 f25 f27 f29 f31 f33 f35 f37 f39 f41 f43 f45 f47 f49 f51 f53 f55 f57 f59 f61] fb1 bdcoparity
afine2 [f3 f7 f11 f15 f19 f23 f27 f31 f35 f39 f43 f47 f51 f55 f59] fb2 bdcoparity
afine3 [f7 f15 f23 f31 f39 f47 f55] fb3 bdcoparity
afine4 [f15 f31 f47] fb4 bdcoparity
afine5 f31 fb5 bdcobuffer
abb0 [m0 m1 m2 m3 m4 m5 m6] bb0 bdcoparity
abb1 [m1 m3 m5] bb1 bdcoparity
abb2 m3 bb2 bdcobuffer
abb3 [c0 c1 c2] bb3 bdcoparity
abb4 c1 bb4 bdcobuffer
.model bdcoparity d_xor rise_delay=1p fall_delay=1p input_load=0
.model bdcobuffer d_buffer rise_delay=1p fall_delay=1p input_load=0

* one bridge a level, because a bridge's cost grows with the square of its ports
alevelen [en] [aen] bdcolevel
alevelbb0 [bb0] [abb0] bdcolevel
alevelbb1 [bb1] [abb1] bdcolevel
alevelbb2 [bb2] [abb2] bdcolevel
alevelbb3 [bb3] [abb3] bdcolevel
alevelbb4 [bb4] [abb4] bdcolevel
alevelfb0 [fb0] [afb0] bdcolevel
alevelfb1 [fb1] [afb1] bdcolevel
alevelfb2 [fb2] [afb2] bdcolevel
alevelfb3 [fb3] [afb3] bdcolevel
alevelfb4 [fb4] [afb4] bdcolevel
alevelfb5 [fb5] [afb5] bdcolevel
.model bdcolevel dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=0
Ndco vdd vss aen abb0 abb1 abb2 abb3 abb4 afb0 afb1 afb2 afb3 afb4 afb5 tap dco
.model dco paltick_dco tau={dco_tau} sharp={dco_sharp}
+ l0={l0} m0={m0} h0={h0} l1={l1} m1={m1} h1={h1}
+ l2={l2} m2={m2} h2={h2} l3={l3} m3={m3} h3={h3}
+ l4={l4} m4={m4} h4={h4} l5={l5} m5={m5} h5={h5}
+ l6={l6} m6={m6} h6={h6} l7={l7} m7={m7} h7={h7}
+ l8={l8} m8={m8} h8={h8} l9={l9} m9={m9} h9={h9}
+ l10={l10} m10={m10} h10={h10} l11={l11} m11={m11} h11={h11}
+ l12={l12} m12={m12} h12={h12} l13={l13} m13={m13} h13={h13}
+ l14={l14} m14={m14} h14={h14} l15={l15} m15={m15} h15={h15}
+ l16={l16} m16={m16} h16={h16} l17={l17} m17={m17} h17={h17}
+ l18={l18} m18={m18} h18={h18} l19={l19} m19={m19} h19={h19}
+ l20={l20} m20={m20} h20={h20} l21={l21} m21={m21} h21={h21}
+ l22={l22} m22={m22} h22={h22} l23={l23} m23={m23} h23={h23}
+ l24={l24} m24={m24} h24={h24} l25={l25} m25={m25} h25={h25}
+ l26={l26} m26={m26} h26={h26} l27={l27} m27={m27} h27={h27}
+ l28={l28} m28={m28} h28={h28} l29={l29} m29={m29} h29={h29}
+ l30={l30} m30={m30} h30={h30} l31={l31} m31={m31} h31={h31}
Cwtap tap vss {cwire*cfactor}
.ends bdco
