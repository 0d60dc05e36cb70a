* inl.spice               ramp INL at the integrator output, 450 fF
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

* Gear integration: the trapezoidal method at this bench's coarse step rings
* numerically on the reset switch's and the trim's sub-ns edges, and moved
* VINT's start by tens of mV (Design failures, the function and inl
* benches); the bench reads slopes, which gear keeps.
.option method=gear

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
