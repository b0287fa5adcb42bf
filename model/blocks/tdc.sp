* tdc stand-in, one delay line for each sign, each stage set from the measured step positions
.subckt tdc vdd vss up dn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 lead

* line a runs from up and is sampled by dn (fb late, lead high), line b the other way round
aastage0 up a0 astage0
.model astage0 d_buffer rise_delay={tdc_late0} fall_delay=1p input_load=0
aastage1 a0 a1 astage1
.model astage1 d_buffer rise_delay={tdc_late1} fall_delay=1p input_load=0
aastage2 a1 a2 astage2
.model astage2 d_buffer rise_delay={tdc_late2} fall_delay=1p input_load=0
aastage3 a2 a3 astage3
.model astage3 d_buffer rise_delay={tdc_late3} fall_delay=1p input_load=0
aastage4 a3 a4 astage4
.model astage4 d_buffer rise_delay={tdc_late4} fall_delay=1p input_load=0
aastage5 a4 a5 astage5
.model astage5 d_buffer rise_delay={tdc_late5} fall_delay=1p input_load=0
aastage6 a5 a6 astage6
.model astage6 d_buffer rise_delay={tdc_late6} fall_delay=1p input_load=0
aastage7 a6 a7 astage7
.model astage7 d_buffer rise_delay={tdc_late7} fall_delay=1p input_load=0
aastage8 a7 a8 astage8
.model astage8 d_buffer rise_delay={tdc_late8} fall_delay=1p input_load=0
aastage9 a8 a9 astage9
.model astage9 d_buffer rise_delay={tdc_late9} fall_delay=1p input_load=0
aastage10 a9 a10 astage10
.model astage10 d_buffer rise_delay={tdc_late10} fall_delay=1p input_load=0
aastage11 a10 a11 astage11
.model astage11 d_buffer rise_delay={tdc_late11} fall_delay=1p input_load=0
aastage12 a11 a12 astage12
.model astage12 d_buffer rise_delay={tdc_late12} fall_delay=1p input_load=0
aastage13 a12 a13 astage13
.model astage13 d_buffer rise_delay={tdc_late13} fall_delay=1p input_load=0
aastage14 a13 a14 astage14
.model astage14 d_buffer rise_delay={tdc_late14} fall_delay=1p input_load=0
aastage15 a14 a15 astage15
.model astage15 d_buffer rise_delay={tdc_late15} fall_delay=1p input_load=0
aasample0 a0 dn null null aq0 null tdcflop
aasample1 a1 dn null null aq1 null tdcflop
aasample2 a2 dn null null aq2 null tdcflop
aasample3 a3 dn null null aq3 null tdcflop
aasample4 a4 dn null null aq4 null tdcflop
aasample5 a5 dn null null aq5 null tdcflop
aasample6 a6 dn null null aq6 null tdcflop
aasample7 a7 dn null null aq7 null tdcflop
aasample8 a8 dn null null aq8 null tdcflop
aasample9 a9 dn null null aq9 null tdcflop
aasample10 a10 dn null null aq10 null tdcflop
aasample11 a11 dn null null aq11 null tdcflop
aasample12 a12 dn null null aq12 null tdcflop
aasample13 a13 dn null null aq13 null tdcflop
aasample14 a14 dn null null aq14 null tdcflop
aasample15 a15 dn null null aq15 null tdcflop
abstage0 dn b0 bstage0
.model bstage0 d_buffer rise_delay={tdc_early0} fall_delay=1p input_load=0
abstage1 b0 b1 bstage1
.model bstage1 d_buffer rise_delay={tdc_early1} fall_delay=1p input_load=0
abstage2 b1 b2 bstage2
.model bstage2 d_buffer rise_delay={tdc_early2} fall_delay=1p input_load=0
abstage3 b2 b3 bstage3
.model bstage3 d_buffer rise_delay={tdc_early3} fall_delay=1p input_load=0
abstage4 b3 b4 bstage4
.model bstage4 d_buffer rise_delay={tdc_early4} fall_delay=1p input_load=0
abstage5 b4 b5 bstage5
.model bstage5 d_buffer rise_delay={tdc_early5} fall_delay=1p input_load=0
abstage6 b5 b6 bstage6
.model bstage6 d_buffer rise_delay={tdc_early6} fall_delay=1p input_load=0
abstage7 b6 b7 bstage7
.model bstage7 d_buffer rise_delay={tdc_early7} fall_delay=1p input_load=0
abstage8 b7 b8 bstage8
.model bstage8 d_buffer rise_delay={tdc_early8} fall_delay=1p input_load=0
abstage9 b8 b9 bstage9
.model bstage9 d_buffer rise_delay={tdc_early9} fall_delay=1p input_load=0
abstage10 b9 b10 bstage10
.model bstage10 d_buffer rise_delay={tdc_early10} fall_delay=1p input_load=0
abstage11 b10 b11 bstage11
.model bstage11 d_buffer rise_delay={tdc_early11} fall_delay=1p input_load=0
abstage12 b11 b12 bstage12
.model bstage12 d_buffer rise_delay={tdc_early12} fall_delay=1p input_load=0
abstage13 b12 b13 bstage13
.model bstage13 d_buffer rise_delay={tdc_early13} fall_delay=1p input_load=0
abstage14 b13 b14 bstage14
.model bstage14 d_buffer rise_delay={tdc_early14} fall_delay=1p input_load=0
abstage15 b14 b15 bstage15
.model bstage15 d_buffer rise_delay={tdc_early15} fall_delay=1p input_load=0
absample0 b0 up null null bq0 null tdcflop
absample1 b1 up null null bq1 null tdcflop
absample2 b2 up null null bq2 null tdcflop
absample3 b3 up null null bq3 null tdcflop
absample4 b4 up null null bq4 null tdcflop
absample5 b5 up null null bq5 null tdcflop
absample6 b6 up null null bq6 null tdcflop
absample7 b7 up null null bq7 null tdcflop
absample8 b8 up null null bq8 null tdcflop
absample9 b9 up null null bq9 null tdcflop
absample10 b10 up null null bq10 null tdcflop
absample11 b11 up null null bq11 null tdcflop
absample12 b12 up null null bq12 null tdcflop
absample13 b13 up null null bq13 null tdcflop
absample14 b14 up null null bq14 null tdcflop
absample15 b15 up null null bq15 null tdcflop
.model tdcflop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0

aor0 [aq0 bq0] t0 tdcor
aor1 [aq1 bq1] t1 tdcor
aor2 [aq2 bq2] t2 tdcor
aor3 [aq3 bq3] t3 tdcor
aor4 [aq4 bq4] t4 tdcor
aor5 [aq5 bq5] t5 tdcor
aor6 [aq6 bq6] t6 tdcor
aor7 [aq7 bq7] t7 tdcor
aor8 [aq8 bq8] t8 tdcor
aor9 [aq9 bq9] t9 tdcor
aor10 [aq10 bq10] t10 tdcor
aor11 [aq11 bq11] t11 tdcor
aor12 [aq12 bq12] t12 tdcor
aor13 [aq13 bq13] t13 tdcor
aor14 [aq14 bq14] t14 tdcor
aor15 [aq15 bq15] t15 tdcor
.model tdcor d_or rise_delay=1p fall_delay=1p input_load=0

* lead rises once fb is later than tdc_flip: up is delayed for a positive flip, dn for a negative one
aleadup up upd tdcflipup
.model tdcflipup d_buffer rise_delay={max(tdc_flip, 0) + 1e-12} fall_delay=1p input_load=0
aleaddn dn dnd tdcflipdn
.model tdcflipdn d_buffer rise_delay={max(-tdc_flip, 0) + 1e-12} fall_delay=1p input_load=0
alead upd dnd null null lead null tdcflop
.ends tdc
