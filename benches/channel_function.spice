* channel_function.spice ramp gain of the drawn channel, each range at 1 nA
* ============================================================================

.include detector.spice
.include channel_bench.spice

* Gear integration: the trapezoidal method at this bench's coarse step rings
* numerically on the reset switch's and the trim's sub-ns edges, and moved
* VINT's start by tens of mV (Design failures, the function and inl
* benches); the bench reads slopes, which gear keeps.
.option method=gear

* bank unit as drawn in ctia_bank: 48.2 fF of device, 50 fF with its wiring
.param unit_w=4.76 unit_l=4.76

* the 50 fF unit at the corner's own MIM parameters, read back by the post
* script: the nominal unit scaled by the device's capacitance at the corner
* over its capacitance at the kit's typical values (2 fF/um2, 0.15 um)
Vcunit cunit 0     {50f*sw_cap_mim_ca*(unit_w+sw_cap_mim_dw*1e6)*(unit_l+sw_cap_mim_dw*1e6)/(2e-15*(unit_w+0.15)*(unit_l+0.15))}

* the kit's device capacitance of the drawn unit alone, printed beside it
Vcdev  cdev  0     {sw_cap_mim_ca*(unit_w+sw_cap_mim_dw*1e6)*(unit_l+sw_cap_mim_dw*1e6)}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit) v(cdev)

alterparam iph=1n
alterparam g1=0
alterparam g2=0
reset
tran 10n 68u 0 20n uic
wrdata function_r1.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit) v(cdev)

alterparam g1=1
alterparam g2=0
reset
tran 10n 158u 0 40n uic
wrdata function_r2.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit) v(cdev)

alterparam g1=0
alterparam g2=1
reset
tran 20n 348u 0 80n uic
wrdata function_r3.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit) v(cdev)

alterparam g1=1
alterparam g2=1
reset
tran 20n 448u 0 100n uic
wrdata function_r4.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit) v(cdev)

alterparam iph=100p
alterparam g1=0
alterparam g2=0
reset
tran 20n 528u 0 100n uic
wrdata function_low.txt v(out) v(xdut.vint) v(rst) v(xdut.rsts) v(cunit) v(cdev)
.endc
.end
