* ============================================================================
* channel_blocks.spice    the channel with a supply probe in each block
* ============================================================================
* The same cells, pins and wire loads as netlist/ctia_channel.spice, with a
* 0 V source in each block's VDD. It stands in for that netlist in the
* benches that split the supply current by block.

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
