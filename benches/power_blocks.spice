* power_blocks.spice      quiescent power of each block, for the datasheet
* ============================================================================
* The channel with a 0 V source in each block's VDD. It backs the datasheet's
* power table and no row of its own, so it is run with signoff sim;
* measure.py checks that the blocks add up to the channel.

.include detector.spice
.include channel_bench.spice

.include channel_blocks.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(vhv) i(vhvpin) v(rst) i(v.xdut.vbias) i(v.xdut.vlim) i(v.xdut.vamp) i(v.xdut.vbank) i(v.xdut.vbuf)
alterparam iph=100p
reset
tran 10n 38u 0 50n uic
let pvdd = -v(vdd) * i(vdd)
let phv = v(vhv) * i(vhvpin)
let pbias = v(vdd) * i(v.xdut.vbias)
let plim = v(vdd) * i(v.xdut.vlim)
let pamp = v(vdd) * i(v.xdut.vamp)
let pbank = v(vdd) * i(v.xdut.vbank)
let pbuf = v(vdd) * i(v.xdut.vbuf)
wrdata power_blocks.txt pvdd phv pbias plim pamp pbank pbuf v(rst)
.endc
.end
