* pedestal.spice          start-level step at the reset release
* ============================================================================
* 1 nA on each range. The step is VINT's ramp, fitted after the release has
* settled and taken back to the opening of the reset switch, minus the reset
* level. The small current keeps the ramp's share of that extrapolation
* below 1 mV on 50 fF.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

* Gear integration: the trapezoidal method rings numerically on the reset
* switch's sub-ns edges at the 5 ns step and scattered the 50 fF step by
* +-30 mV over mismatch samples; gear at 5 ns agrees with trapezoidal at
* 1 ns within 1 mV (Design failures, section 1, the pedestal bench)
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst) v(xdut.rsts)
alterparam iph=1n

alterparam g1=0
alterparam g2=0
reset
tran 5n 13u 0 5n uic
wrdata pedestal_r1.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam g1=1
alterparam g2=0
reset
tran 5n 13u 0 5n uic
wrdata pedestal_r2.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam g1=0
alterparam g2=1
reset
tran 5n 13u 0 5n uic
wrdata pedestal_r3.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam g1=1
alterparam g2=1
reset
tran 5n 13u 0 5n uic
wrdata pedestal_r4.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)
.endc
.end
