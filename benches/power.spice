* power.spice             quiescent power while integrating in the dark
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(vhv) i(vhvpin) v(rst)
alterparam iph=100p
reset
tran 10n 38u 0 50n uic
let pvdd = -v(vdd) * i(vdd)
let phv = v(vhv) * i(vhvpin)
wrdata power.txt pvdd phv i(vhvpin) v(rst)
.endc
.end
