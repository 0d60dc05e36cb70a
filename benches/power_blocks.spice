* power_blocks.spice      quiescent power of each block, for the datasheet
* ============================================================================
* The channel as in its netlist, with a 0 V source in each block's VDD. It
* backs the datasheet's power table and no row of its own, so it is run with
* signoff sim; measure.py checks that the blocks add up to the channel.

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
