* function.spice        ramp gain of each range at 1 nA, 100 pA on 50 fF
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

* bank unit as drawn in ctia_bank
.param unit_w=4.85 unit_l=4.85

* corner's unit capacitance, read back by the post script
Vcunit cunit 0     {sw_cap_mim_ca*(unit_w+sw_cap_mim_dw*1e6)*(unit_l+sw_cap_mim_dw*1e6)}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit)

alterparam iph=1n
alterparam g1=0
alterparam g2=0
reset
tran 10n 68u 0 20n uic
wrdata function_r1.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit)

alterparam g1=1
alterparam g2=0
reset
tran 10n 158u 0 40n uic
wrdata function_r2.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit)

alterparam g1=0
alterparam g2=1
reset
tran 20n 348u 0 80n uic
wrdata function_r3.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit)

alterparam g1=1
alterparam g2=1
reset
tran 20n 448u 0 100n uic
wrdata function_r4.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit)

alterparam iph=100p
alterparam g1=0
alterparam g2=0
reset
tran 20n 528u 0 100n uic
wrdata function_low.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit)
.endc
.end
