* slope_sweep.spice       slope against current, 100 pA to 6 uA, 450 fF
* ============================================================================
* Each run covers its slope window with some margin for the start-level step:
* from 1 nA up the window is 0.15 to 0.65 V below the reset level, and 100 pA
* and 300 pA, which would need more than 1 ms to reach 0.65 V, stop once
* they have covered 0.05 to 0.25 V.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst) v(xdut.rsts)

* reference
alterparam iph=1n
reset
tran 20n 408u 0 500n uic
wrdata sweep_1n.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

* low currents, short window
alterparam iph=100p
reset
tran 100n 1.45m 0 2u uic
wrdata sweep_100p.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam iph=300p
reset
tran 50n 500u 0 1u uic
wrdata sweep_300p.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

* central window
alterparam iph=3n
reset
tran 10n 145u 0 200n uic
wrdata sweep_3n.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam iph=10n
reset
tran 5n 48u 0 50n uic
wrdata sweep_10n.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam iph=30n
reset
tran 2n 24u 0 20n uic
wrdata sweep_30n.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam iph=100n
reset
tran 1n 16u 0 5n uic
wrdata sweep_100n.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam iph=300n
reset
tran 0.5n 12u 0 2n uic
wrdata sweep_300n.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam iph=1u
reset
tran 0.2n 12u 0 2n uic
wrdata sweep_1u.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam iph=3u
reset
tran 0.2n 12u 0 2n uic
wrdata sweep_3u.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)

alterparam iph=6u
reset
tran 0.2n 12u 0 2n uic
wrdata sweep_6u.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts)
.endc
.end
