* slope.spice             slope at 3 uA and 6 uA against 1 nA, 450 fF
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst)

alterparam iph=1n
reset
tran 20n 408u 0 500n uic
wrdata slope_1n.txt v(out) v(xdut.vint) v(rst)

alterparam iph=3u
alterparam tint=1.5u
reset
tran 0.2n 12u 0 2n uic
wrdata slope_3u.txt v(out) v(xdut.vint) v(rst)

alterparam iph=6u
alterparam tint=1.5u
reset
tran 0.2n 12u 0 2n uic
wrdata slope_6u.txt v(out) v(xdut.vint) v(rst)
.endc
.end
