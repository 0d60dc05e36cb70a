* standby_blocks.spice    supply current of each block with EN low
* ============================================================================
* The channel as in its netlist, with a 0 V source in each block's VDD, and
* EN low as in the standby bench. It backs the datasheet's standby table and
* no row of its own; measure.py checks that the blocks add up to the channel.

.include detector.spice
.include channel_bench.spice

.subckt ctia_channel VDD VSS VHV DET VREF RST G1 G2 EN OUT
Vbias  VDD pbias  0
Vlim   VDD plim   0
Vamp   VDD pamp   0
Vbank  VDD pbank  0
Vbuf   VDD pbuf   0
Xbias  pbias VSS EN IBAMP IBBUF IBLIM              ctia_bias
Xlim   plim  VSS VHV EN RSTS VREF DET IN IBLIM     ctia_limiter
Xamp   pamp  VSS VREF IN VINT RSTS IBAMP EN        ctia_amp
Xbank  pbank VSS IN VINT VREF RST G1 G2 RSTS       ctia_bank
Xbuf   pbuf  VSS VINT OUT IBBUF EN                 ctia_buffer
Cw_in    IN    VSS  30f
Cw_vint  VINT  VSS  20f
Cw_det   DET   VSS  15f
Cw_out   OUT   VSS  20f
Cw_rsts  RSTS  VSS  5f
Cw_ibamp IBAMP VSS  10f
Cw_ibbuf IBBUF VSS  10f
Cw_iblim IBLIM VSS  10f
Cw_cpl   IN    VINT 0.5f
.ends ctia_channel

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
