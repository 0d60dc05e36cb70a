* ============================================================================
* ctia_channel.spice      gomflamectia channel, five leaf cells
* ============================================================================

.subckt ctia_channel VDD VSS VHV DET VREF RST G1 G2 EN OUT

* blocks
Xbias  VDD VSS EN IBAMP IBBUF IBLIM                ctia_bias
Xlim   VDD VSS VHV EN RST VREF DET IN IBLIM        ctia_limiter
Xamp   VDD VSS VREF IN VINT RST IBAMP              ctia_amp
Xbank  VDD VSS IN VINT VREF RST G1 G2              ctia_bank
Xbuf   VDD VSS VINT OUT IBBUF                      ctia_buffer

* estimated wire loads, dropped once a block is drawn
Cw_in    IN    VSS  30f
Cw_vint  VINT  VSS  20f
Cw_det   DET   VSS  15f
Cw_out   OUT   VSS  20f
Cw_ibamp IBAMP VSS  10f
Cw_ibbuf IBBUF VSS  10f
Cw_iblim IBLIM VSS  10f

.ends ctia_channel
