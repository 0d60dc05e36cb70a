* ============================================================================
* transistor_channel.spice  a channel with a device at its top level
* ============================================================================

.subckt ctia_channel VDD VSS VHV DET VREF RST G1 G2 EN OUT
Xbuf   VDD VSS VINT OUT IBBUF                      ctia_buffer
M1     OUT EN VSS VSS nfet W=1 L=1
Cw_out OUT VSS 20f
.ends ctia_channel
