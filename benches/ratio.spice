* ratio.spice             range ratios from 10 nA ramps
* ============================================================================
* Each ramp gives the range's slope over the central 0.5 V at OUT and the step
* of VINT's start level when the reset switch opens.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst) v(xdut.rsts)
alterparam iph=10n

alterparam g1=0
alterparam g2=0
reset
tran 5n 17u 0 5n uic
wrdata ratio_r1.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam g1=1
alterparam g2=0
reset
tran 5n 25u 0 5n uic
wrdata ratio_r2.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam g1=0
alterparam g2=1
reset
tran 5n 42u 0 5n uic
wrdata ratio_r3.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam g1=1
alterparam g2=1
reset
tran 5n 52u 0 5n uic
wrdata ratio_r4.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)
.endc
.end
