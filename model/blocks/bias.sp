* bias stand-in, vbn follows en
.subckt bias vdd vss en vbn
abias en vbn biasfollow
.model biasfollow d_buffer rise_delay=1p fall_delay=1p input_load=0
.ends bias
