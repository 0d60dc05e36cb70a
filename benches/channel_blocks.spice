* ============================================================================
* channel_blocks.spice    the channel with a supply probe in each block
* ============================================================================
* The same cells, pins and wire loads as netlist/ctia_channel.spice, with a
* source in each block's VDD: 0 V, or a sine of ripBLOCK volts peak at the
* bench's frip. It stands in for that netlist in the benches that split the
* supply current or the supply rejection by block.

.param ripbias=0 riplim=0 ripamp=0 ripbank=0 ripbuf=0

.subckt ctia_channel VDD VSS VHV DET VREF RST G1 G2 EN OUT
Vbias  VDD pbias  SIN(0 {ripbias} {frip})
Vlim   VDD plim   SIN(0 {riplim} {frip})
Vamp   VDD pamp   SIN(0 {ripamp} {frip})
Vbank  VDD pbank  SIN(0 {ripbank} {frip})
Vbuf   VDD pbuf   SIN(0 {ripbuf} {frip})
Xbias  pbias VSS EN IBAMP IBBUF IBLIM              ctia_bias
Xlim   plim  VSS VHV EN RSTS VREF DET IN IBLIM     ctia_limiter
Xamp   pamp  VSS VREF IN VINT RSTS IBAMP EN        ctia_amp
Xbank  pbank VSS IN VINT VREF RST G1 G2 RSTS       ctia_bank
Xbuf   pbuf  VSS VINT OUT IBBUF EN                 ctia_buffer
.include ../netlist/channel_loads.spice
.ends ctia_channel
