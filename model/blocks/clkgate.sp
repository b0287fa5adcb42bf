* output gate stand-in, ck passed while en and oe are high
.subckt clkgate vdd vss en ck oe clk_out
agate [en ck oe] clk_out gateand
.model gateand d_and rise_delay=20p fall_delay=20p input_load=0
.ends clkgate
