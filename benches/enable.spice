* enable.spice            first counted frame after enable, 1 nA on 450 fF
* ============================================================================
* EN is held low for 20 us after power-up, so the detector anode charges up
* with VHV. After EN rises, four reset pulses of 2.5 us with 0.5 us gaps
* discharge it, and the next frame is the first that counts. Its slope is
* compared with a frame after a plain power-up reset.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(det) v(en)
alterparam iph=1n

* steady frame
reset
tran 20n 140u 0 100n uic
wrdata enable_steady.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(det) v(en)

* enable sequence
alterparam en=0
alterparam ton=20u
alterparam gap=1
alterparam tgap=22.5u
alterparam trst=31.5u
reset
tran 20n 162u 0 100n uic
wrdata enable_first.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(det) v(en)
.endc
.end
