* divider stand-in, a down counter from 7 + p that reloads at zero, held at 4 while en is low
.subckt div vdd vss en ck p0 p1 p2 qen fb q0 q1
aenb en enb divinv
.model divinv d_inverter rise_delay=1p fall_delay=1p input_load=0

* the state held while en is low sends the first fb edge on the fifth ck edge after en rises
astate0 next0 ck null enb s0 null divflop
astate1 next1 ck null enb s1 null divflop
astate2 next2 ck enb null s2 null divflop
astate3 next3 ck null enb s3 null divflop
.model divflop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0 ic=0

* tables are indexed by s0 + 2 s1 + 4 s2 + 8 s3 + 16 p
anext0 [s0 s1 s2 s3 p0 p1 p2] next0 divnext0
.model divnext0 d_lut table_values="10101010101010100010101010101010101010101010101000101010101010101010101010101010001010101010101010101010101010100010101010101010"
+ rise_delay=1p fall_delay=1p input_load=0
anext1 [s0 s1 s2 s3 p0 p1 p2] next1 divnext1
.model divnext1 d_lut table_values="10011001100110010001100110011001000110011001100110011001100110011001100110011001000110011001100100011001100110011001100110011001"
+ rise_delay=1p fall_delay=1p input_load=0
anext2 [s0 s1 s2 s3 p0 p1 p2] next2 divnext2
.model divnext2 d_lut table_values="10000111100001110000011110000111000001111000011100000111100001110000011110000111100001111000011110000111100001111000011110000111"
+ rise_delay=1p fall_delay=1p input_load=0
anext3 [s0 s1 s2 s3 p0 p1 p2] next3 divnext3
.model divnext3 d_lut table_values="00000000011111111000000001111111100000000111111110000000011111111000000001111111100000000111111110000000011111111000000001111111"
+ rise_delay=1p fall_delay=1p input_load=0

* fb idles high and falls for the ck period before the reload
afb [s0 s1 s2 s3 p0 p1 p2] fb divfb
.model divfb d_lut table_values="01111111111111110111111111111111011111111111111101111111111111110111111111111111011111111111111101111111111111110111111111111111"
+ rise_delay={div_delay} fall_delay={div_delay} input_load=0

* frequency counter of ck, gated by qen through a latch that is open while ck is low
ackn ck ckn divinv
agate qen ckn null null qgate null divlatch
.model divlatch d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p
+ fall_delay=1p data_load=0 enable_load=0 set_load=0 reset_load=0 ic=0
agck [ck qgate] gck divand
.model divand d_and rise_delay=1p fall_delay=1p input_load=0
aq0 qgate gck null null q0 nq0 divtoggle
aq1 qgate nq0 null null q1 null divtoggle
.model divtoggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ t_load=0 clk_load=0 set_load=0 reset_load=0 ic=0
.ends div
