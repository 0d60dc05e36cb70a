* inl.spice               ramp INL at the integrator output, 450 fF
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(xdut.vint) v(rst)
alterparam iph=1n
reset
tran 20n 470u 0 0.5u
wrdata inl.txt v(xdut.vint) v(rst)
.endc
.end
