* ============================================================================
* no_channel.spice        a netlist without ctia_channel
* ============================================================================

.subckt ctia_other VDD VSS IN OUT
Xbuf   VDD VSS IN OUT IBBUF  ctia_buffer
.ends ctia_other
