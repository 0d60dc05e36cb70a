* inl.spice               ramp INL at the integrator output, 450 fF
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst) v(xdut.rsts)
alterparam iph=1n
reset
tran 20n 478u 0 0.5u uic
wrdata inl.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)
.endc
.end
