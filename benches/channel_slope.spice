* channel_slope.spice     slope at 3 uA against 1 nA on the drawn channel, 450 fF
* ============================================================================
* The slope bench's row at OUT, run on the flat extraction of the whole drawn
* channel, where the nets between the cells couple to each other as drawn
* rather than to ground. The 3 uA run integrates for 1.5 us after the
* power-up reset and again after a 3 us reset, as frames follow each other.

.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst)

alterparam iph=1n
reset
tran 20n 408u 0 500n uic
wrdata channel_slope_1n.txt v(out) v(xdut.vint) v(rst)

* 1 ns steps: the central 0.5 V passes within 40 to 100 ns of the release
alterparam iph=3u
alterparam tint=1.5u
alterparam tnext=3u
reset
tran 0.2n 16u 0 1n uic
wrdata channel_slope_3u.txt v(out) v(xdut.vint) v(rst)
.endc
.end
