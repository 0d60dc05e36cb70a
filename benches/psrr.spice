* psrr.spice            VDD ripple at VINT and OUT while integrating on 50 fF
* ============================================================================
* 20 mV peak to peak of 100 kHz on VDD and on the controls' high levels,
* from power-up, during a 1 nA ramp on 50 fF (20 mV/us, 40 us). The post
* script fits a line, a parabola and the 100 kHz sine to VINT, OUT, VGL and
* IN over three periods inside the ramp, and gives the rejection as the
* supply's amplitude over the node's. A second run without ripple gives the
* same fit's floor.

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

* The trapezoidal method at 10 ns rang on the release edge and moved the
* start level by up to 80 mV between the two runs, enough to take VINT out
* of its range at ff_hot. Gear damps nothing of 100 kHz at this step.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)

alterparam iph=1n
alterparam g1=0
alterparam g2=0
alterparam rip=10m
alterparam ripctl=10m
reset
tran 5n 50u 0 10n uic
wrdata psrr_rip.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)

alterparam rip=0
alterparam ripctl=0
reset
tran 5n 50u 0 10n uic
wrdata psrr_flat.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)
.endc
.end
