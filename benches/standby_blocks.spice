* standby_blocks.spice    supply current of each block with EN low
* ============================================================================
* The channel with a 0 V source in each block's VDD, and EN low as in the
* standby bench. It backs the datasheet's standby table and no row of its
* own; measure.py checks that the blocks add up to the channel.

.include detector.spice
.include channel_bench.spice

.include channel_blocks.spice

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vhvpin) v(en) v(rst) i(v.xdut.vbias) i(v.xdut.vlim) i(v.xdut.vamp) i(v.xdut.vbank) i(v.xdut.vbuf)
alterparam iph=100p
alterparam en=0
reset
option method=gear
tran 50n 200u 0 200n uic
let idd = -i(vdd)
let ihv = i(vhvpin)
let ibias = i(v.xdut.vbias)
let ilim = i(v.xdut.vlim)
let iamp = i(v.xdut.vamp)
let ibank = i(v.xdut.vbank)
let ibuf = i(v.xdut.vbuf)
wrdata standby_blocks.txt idd ihv ibias ilim iamp ibank ibuf v(en) v(rst)
.endc
.end
