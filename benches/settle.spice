* settle.spice            reset settling after 0.8 V of integration
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(rst)

* 100 nA on 450 fF reaches 0.8 V in 3.6 us, then a 20 us reset
alterparam iph=100n
alterparam tint=3.8u
reset
tran 2n 34u 0 2n uic
wrdata settle_450f.txt v(out) v(rst)

* the same on 50 fF, 0.4 us
alterparam g1=0
alterparam g2=0
alterparam tint=0.42u
reset
tran 2n 31u 0 2n uic
wrdata settle_50f.txt v(out) v(rst)
.endc
.end
