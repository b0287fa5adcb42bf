* pfd stand-in, two flops cleared through a reset delay
.subckt pfd vdd vss ref fb up dn
aread [ref] [dref] pfdin
.model pfdin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ahigh high pfdhigh
.model pfdhigh d_pullup load=0

aup high dref null clear up null pfdflop
adn high fb null clear dn null pfdflop
.model pfdflop d_dff clk_delay={pfd_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0

* the reset delay lets both outputs reach full swing at zero error
aclear [up dn] clear pfdclear
.model pfdclear d_and rise_delay={pfd_reset} fall_delay=1p input_load=0
.ends pfd
