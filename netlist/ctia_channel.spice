* ============================================================================
* ctia_channel.spice      gomflamectia channel, five leaf cells
* ============================================================================

.subckt ctia_channel VDD VSS VHV DET VREF RST G1 G2 EN OUT

* blocks
* The amplifier's reset compensation and the limiter's reset boost follow
* RSTS, the bank's T-switch drive, so the loop keeps its reset damping until
* the reset switch has opened.
Xbias  VDD VSS EN IBAMP IBBUF IBLIM                ctia_bias
Xlim   VDD VSS VHV EN RSTS VREF DET IN IBLIM       ctia_limiter
Xamp   VDD VSS VREF IN VINT RSTS IBAMP EN          ctia_amp
Xbank  VDD VSS IN VINT VREF RST G1 G2 RSTS         ctia_bank
Xbuf   VDD VSS VINT OUT IBBUF EN                   ctia_buffer

.include channel_loads.spice

.ends ctia_channel
