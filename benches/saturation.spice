* saturation.spice        frame after a saturating avalanche, 1 nA on 450 fF
* ============================================================================
* An avalanche 5 us into the first frame saturates the integrator, which is
* held saturated for 55 us. One 2 us reset follows, and the next frame's
* slope is compared with a frame after a plain power-up reset.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(xdut.in) i(v.xdet.vav)
alterparam iph=1n

* steady frame
reset
tran 20n 140u 0 100n uic
wrdata saturation_steady.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(xdut.in) i(v.xdet.vav)

* saturated frame, one reset, next frame
alterparam ttrig=15u
alterparam tint=60u
alterparam tnext=2u
reset
tran 20n 202u 0 100n uic
wrdata saturation_next.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(xdut.in) i(v.xdet.vav)
.endc
.end
