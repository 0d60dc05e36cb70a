* psrr_blocks.spice     VDD ripple at VINT by block, for the datasheet
* ============================================================================
* The psrr bench's 50 fF ramp with 10 mV peak of 100 kHz on one block's VDD
* at a time (the channel with a source in each block's VDD), then on the
* controls' high levels alone. It backs the datasheet's supply table and no
* row; measure.py prints each share as a gain and a phase against its sine.

.include detector.spice
.include channel_bench.spice

.include channel_blocks.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)
alterparam iph=1n
alterparam g1=0
alterparam g2=0
reset
tran 5n 50u 0 10n uic
wrdata psrr_flat.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)

alterparam riplim=10m
reset
tran 5n 50u 0 10n uic
wrdata psrr_lim.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)

alterparam riplim=0
alterparam ripamp=10m
reset
tran 5n 50u 0 10n uic
wrdata psrr_amp.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)

alterparam ripamp=0
alterparam ripbank=10m
reset
tran 5n 50u 0 10n uic
wrdata psrr_bank.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)

alterparam ripbank=0
alterparam ripbuf=10m
reset
tran 5n 50u 0 10n uic
wrdata psrr_buf.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)

alterparam ripbuf=0
alterparam ripbias=10m
reset
tran 5n 50u 0 10n uic
wrdata psrr_bias.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)

alterparam ripbias=0
alterparam ripctl=10m
reset
tran 5n 50u 0 10n uic
wrdata psrr_ctl.txt v(vdd) v(out) v(xdut.vint) v(xdut.in) v(xdut.xlim.vgl) v(rst) v(xdut.rsts)
.endc
.end
