* divider and frequency counter testbench

.include header.spice
.include run.spice

* supplies
Vdd vdd 0 PWL(0 {vstart} {tramp} {vdd})
Vdrive vdrive 0 PWL(0 {vstart} {tramp} {vdd})

* ck driver, held low while en is low as the clock restorer does
Vsource source 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {tck/2-tedge} {tck})
Nd1p cka source vdrive vdrive pmos_lvt l=20n nfin=2
Nd1q cka en vdrive vdrive pmos_lvt l=20n nfin=2
Nd1n cka source ska 0 nmos_lvt l=20n nfin=4
Nd1m ska en 0 0 nmos_lvt l=20n nfin=4
Nd2p ck cka vdrive vdrive pmos_lvt l=20n nfin=4        $ stand-in for the clkbuf output inverter
Nd2n ck cka 0 0 nmos_lvt l=20n nfin=4

* program bits and counter enable from the logic
Vp0 pb0 0 PWL(0 0 {tramp} {vdd*bit0})
Vp1 pb1 0 PWL(0 0 {tramp} {vdd*bit1})
Vp2 pb2 0 PWL(0 0 {tramp} {vdd*bit2})
Rp0 pb0 p0 1k
Rp1 pb1 p1 1k
Rp2 pb2 p2 1k
Vqen qsource 0 PWL(0 0 {ton1} 0 {ton1+tedge} {vdd} {toff1} {vdd} {toff1+tedge} 0 {ton2} 0 {ton2+tedge} {vdd})
Rqen qsource qen 1k
Ven esource 0 PWL(0 {vstart} {tramp} {vdd} {toff} {vdd} {toff+tedge} 0 {ton} 0 {ton+tedge} {vdd})
Ren esource en 1k

* divider and stand-in loads
Xdiv vdd 0 en ck p0 p1 p2 qen fb q0 q1 div
Cfb fb 0 1f                                             $ pfd fb input
Cq0 q0 0 0.5f                                           $ logic frequency counter
Cq1 q1 0 0.5f

.end
