* power.spice             quiescent power while integrating in the dark
* ============================================================================

.include ../netlist/ctia_channel.spice
.include detector.spice
.include channel_bench.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(vhv) i(vhvpin)
alterparam iph=100p
reset
tran 10n 30u 0 50n
let pvdd = -v(vdd) * i(vdd)
let phv = v(vhv) * i(vhvpin)
wrdata power.txt pvdd phv i(vhvpin)
.endc
.end
