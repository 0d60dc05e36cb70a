* ============================================================================
* bias_block.spice        ctia_bias currents, supply current and start-up
* ============================================================================

* ---------------------------------------------------------------- supplies
* VDD ramps in 10 us with EN tied high, then EN drops at 40 us and returns at 60 us
Vdd   vdd  0    pwl(0 0 10u {vdd})
Ven   enx  0    pwl(0 0 10u {vdd} 40u {vdd} 40.001u 0 60u 0 60.001u {vdd})
Ren   enx  en   50

* ---------------------------------------------------------------- device under test
X1 vdd 0 en amp buf lim ctia_bias

* ---------------------------------------------------------------- receiving diodes
Vamp  amp  amp_d  0
Vbuf  buf  buf_d  0
Vlim  lim  lim_d  0
Xamp  amp_d  amp_d  0  0  sky130_fd_pr__nfet_01v8  W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbuf  buf_d  buf_d  0  0  sky130_fd_pr__nfet_01v8  W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlim  lim_d  lim_d  0  0  sky130_fd_pr__nfet_01v8  W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vamp) i(vbuf) i(vlim) i(vdd)
tran 10n 100u

* settled values, nA and uA
let amp_na  = i(vamp)*1e9
let buf_na  = i(vbuf)*1e9
let lim_na  = i(vlim)*1e9
let vdd_ua  = -i(vdd)*1e6
let vdd_na  = -i(vdd)*1e9
meas tran ibamp_na    avg amp_na from=35u to=39u
meas tran ibbuf_na    avg buf_na from=35u to=39u
meas tran iblim_na    avg lim_na from=35u to=39u
meas tran ivdd_ua     avg vdd_ua from=35u to=39u
meas tran ivdd_off_na avg vdd_na from=55u to=59u
meas tran ibamp_en_na avg amp_na from=95u to=99u

* start-up, last rising crossing of 90% after each event
let after_ramp = time*1e6 - 10
let after_en   = time*1e6 - 60
let level_ramp = 0.9*ibamp_na
let level_en   = 0.9*ibamp_en_na
meas tran startup_ramp_us find after_ramp when amp_na=level_ramp rise=last from=0 to=39u
meas tran startup_en_us   find after_en   when amp_na=level_en   rise=last from=60u to=99u
let startup_us = startup_ramp_us
if startup_en_us > startup_us
  let startup_us = startup_en_us
end
if startup_us < 0
  let startup_us = 0
end
echo "startup_us = $&startup_us"
.endc

.end
