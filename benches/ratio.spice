* ratio.spice             range ratios from 10 nA ramps
* ============================================================================
* The slope of each range is taken from 0.15 to 0.65 V below the reset level,
* after the release of the reset switch has settled.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(rst)
alterparam iph=10n

alterparam g1=0
alterparam g2=0
reset
tran 5n 7u
wrdata ratio_r1.txt v(out) v(rst)

alterparam g1=1
alterparam g2=0
reset
tran 5n 15u
wrdata ratio_r2.txt v(out) v(rst)

alterparam g1=0
alterparam g2=1
reset
tran 5n 30u
wrdata ratio_r3.txt v(out) v(rst)

alterparam g1=1
alterparam g2=1
reset
tran 5n 38u
wrdata ratio_r4.txt v(out) v(rst)
.endc
.end
