* ============================================================================
* missing_include.spice   a channel whose loads file is not there
* ============================================================================

.subckt ctia_channel VDD VSS IN OUT IBBUF
Xbuf   VDD VSS IN OUT IBBUF  ctia_buffer
.include no_such_loads.spice
.ends ctia_channel
