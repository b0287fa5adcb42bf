* clock restorer stand-in, threshold at half the supply, ck held low while en is low
.subckt clkbuf vdd vss en tap ck
aread [tap] [dtap] bufin
.model bufin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
agate [dtap en] ck bufand
.model bufand d_and rise_delay={clkbuf_delay} fall_delay={clkbuf_delay} input_load=0
.ends clkbuf
