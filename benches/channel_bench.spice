* ============================================================================
* channel_bench.spice     sources, detector and load around the channel
* ============================================================================
* Included by the channel benches, which set the parameters below.

.param iph=1n g1=1 g2=1 en=1
.param trst=2u tint=1 tnext=1 ttrig=1

* supplies and references
Vdd    vdd   0     {vdd}
Vhvs   hvs   0     {vhv}
Rhv    hvs   vhvr  1k
Vhvpin vhvr  vhv   0
Rcath  hvs   cath  1k
Vrefs  refs  0     1.1
Rref   refs  vref  1k

* controls, 50 ohm and 1 ns edges
* reset falls at trst, rises after tint and falls again after tnext more
Vrst   rsts  0     PWL(0 {vdd} {trst} {vdd} {trst+1n} 0 {trst+tint} 0 {trst+tint+1n} {vdd}
+                        {trst+tint+tnext} {vdd} {trst+tint+tnext+1n} 0)
Rrst   rsts  rst   50
Vg1    g1s   0     {g1*vdd}
Rg1    g1s   g1    50
Vg2    g2s   0     {g2*vdd}
Rg2    g2s   g2    50
Ven    ens   0     {en*vdd}
Ren    ens   en    50
Vtrig  trig  0     PULSE(0 1 {ttrig} 1n 1n 20n 1)

* detector, channel, ADC load
Xdet   cath  detm  trig  detector iph={iph}
Vdetm  detm  det   0
Xdut   vdd 0 vhv det vref rst g1 g2 en out ctia_channel
Cadc   out   0     2p
