* ============================================================================
* channel_bench.spice     sources, detector and load around the channel
* ============================================================================
* Included by the channel benches, which set the parameters below. Every
* supply and input ramps up from zero in the first microsecond, and the
* benches start their transients with uic, so each run powers the channel up
* as the chip does rather than relying on a DC operating point. The first
* reset lasts until trst, long enough for the bias, the limiter servo and the
* detector anode to settle at every corner.

.param iph=1n g1=1 g2=1 en=1 ton=1
.param tup=1u trst=10u tint=1 tnext=1 ttrig=1
.param gap=0 tgap=1
.param rip=0 ripctl=0 frip=100k

* supplies and references; rip puts a sine of rip volts peak on VDD and
* ripctl one on every control's high level, as a burner controller's supply
* and its logic give
Vdd    vdd0  0     PWL(0 0 {tup} {vdd})
Vrip   vdd   vdd0  SIN(0 {rip} {frip})
Vripc  ripc  0     SIN(0 {ripctl} {frip})
Vhvs   hvs   0     PWL(0 0 {tup} {vhv})
Rhv    hvs   vhvr  1k
Vhvpin vhvr  vhv   0
Rcath  hvs   cath  1k
Vrefs  refs  0     PWL(0 0 {tup} 1.1)
Rref   refs  vref  1k

* controls, 50 ohm and 1 ns edges
* reset falls at trst, rises after tint and falls again after tnext more;
* with gap set, three 0.5 us gaps every 3 us from tgap cut the first reset
* into pulses
Vgap   rstg  0     PWL(0 0 {tgap} 0 {tgap+1n} {-gap*vdd} {tgap+0.5u} {-gap*vdd} {tgap+0.5u+1n} 0
+                        {tgap+3u} 0 {tgap+3u+1n} {-gap*vdd} {tgap+3.5u} {-gap*vdd} {tgap+3.5u+1n} 0
+                        {tgap+6u} 0 {tgap+6u+1n} {-gap*vdd} {tgap+6.5u} {-gap*vdd} {tgap+6.5u+1n} 0)
Brstr  rstr  rstg  V = v(ripc) * v(rsts, rstr) / {vdd}
Vrst   rsts  rstr  PWL(0 0 {tup} {vdd} {trst} {vdd} {trst+1n} 0 {trst+tint} 0 {trst+tint+1n} {vdd}
+                        {trst+tint+tnext} {vdd} {trst+tint+tnext+1n} 0)
Rrst   rsts  rst   50
Vg1    g1s   g1r   PWL(0 0 {tup} {g1*vdd})
Bg1r   g1r   0     V = v(ripc) * v(g1s, g1r) / {vdd}
Rg1    g1s   g1    50
Vg2    g2s   g2r   PWL(0 0 {tup} {g2*vdd})
Bg2r   g2r   0     V = v(ripc) * v(g2s, g2r) / {vdd}
Rg2    g2s   g2    50
Ven    ens   enr   PWL(0 0 {tup} {en*vdd} {ton} {en*vdd} {ton+1n} {vdd})
Benr   enr   0     V = v(ripc) * v(ens, enr) / {vdd}
Ren    ens   en    50
Vtrig  trig  0     PULSE(0 1 {ttrig} 1n 1n 20n 1)

* detector, channel, ADC load
Xdet   cath  detm  trig  detector iph={iph}
Vdetm  detm  det   0
Xdut   vdd 0 vhv det vref rst g1 g2 en out ctia_channel
Cadc   out   0     2p
