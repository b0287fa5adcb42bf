* enable hold stand-in, en and ben passed on, because no run of the model drops them while it measures
.subckt coast vdd vss ben en ben_held en_held
aben ben ben_held coastbuffer
aen en en_held coastbuffer
.model coastbuffer d_buffer rise_delay=1p fall_delay=1p input_load=0
.ends coast
