* clamp.spice             input clamp and quench under an avalanche
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(xdut.in) v(trig) i(v.xdet.vav) v(out) v(rst)

* one-shot avalanche 5 us into a 450 fF frame, held saturated 2.5 ms
alterparam iph=150p
alterparam ttrig=15u
reset
tran 10n 2.51m 0 2u uic
wrdata clamp_frame.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

* trigger at the start of a 3 us reset, after a 20 us frame
alterparam tint=20u
alterparam tnext=3u
alterparam ttrig=30.05u
reset
tran 5n 48u 0 50n uic
wrdata clamp_reset.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

* 200 pA saturating the 50 fF range, no avalanche
alterparam iph=200p
alterparam g1=0
alterparam g2=0
alterparam tint=1
alterparam tnext=1
alterparam ttrig=1
reset
tran 20n 508u 0 1u uic
wrdata clamp_dark.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)
.endc
.end
