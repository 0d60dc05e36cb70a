* clamp.spice             input clamp and quench under an avalanche
* ============================================================================
* An avalanche may start at any time of a frame, so the quench is taken in a
* lone frame, at the start of a reset and shortly before one, when the reset
* would restore the detector bias while the quench is still running. Every
* run integrates with gear, and those that time a quench near a switch edge
* take 2 ns steps.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

* one-shot avalanche 5 us into a 450 fF frame, held saturated 2.5 ms
alterparam iph=150p
alterparam ttrig=15u
reset
tran 10n 2.51m 0 2u uic
wrdata clamp_frame.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

* the same lone avalanche timed at 2 ns steps, no reset for 20 us
reset
tran 2n 35u 0 2n uic
wrdata clamp_lone.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

* trigger at the start of a 3 us reset, after a 20 us frame
alterparam tint=20u
alterparam tnext=3u
alterparam ttrig=30.05u
reset
tran 2n 48u 0 2n uic
wrdata clamp_reset.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

* triggers 0.6 and 1.0 us before a 3 us and a 2 us reset, after a 10 us frame
alterparam tint=10u
alterparam ttrig=19.4u
reset
tran 2n 40u 0 2n uic
wrdata clamp_early06_3u.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

alterparam ttrig=19.0u
reset
tran 2n 40u 0 2n uic
wrdata clamp_early10_3u.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

alterparam tnext=2u
alterparam ttrig=19.4u
reset
tran 2n 40u 0 2n uic
wrdata clamp_early06_2u.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

alterparam ttrig=19.0u
reset
tran 2n 40u 0 2n uic
wrdata clamp_early10_2u.txt v(xdut.in) v(trig) i(v.xdet.vav) v(rst)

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
