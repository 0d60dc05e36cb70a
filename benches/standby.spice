* standby.spice           supply currents with EN low, supplies on
* ============================================================================
* EN is held low for the whole run and RST is low over the averaging window.
* Gear integration keeps the trapezoidal rule's point-to-point ringing out
* of the supply currents.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save i(vdd) i(vhvpin) v(en) v(rst) v(xdut.vint) v(out)
alterparam iph=100p
alterparam en=0
reset
option method=gear
tran 50n 200u 0 200n uic
let idd = -i(vdd)
let ihv = i(vhvpin)
wrdata standby.txt idd ihv v(en) v(rst) v(xdut.vint) v(out)
.endc
.end
