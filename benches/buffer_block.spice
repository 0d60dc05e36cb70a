* ============================================================================
* buffer_block.spice      ctia_buffer gain, drive, stability and settling
* ============================================================================

* ---------------------------------------------------------------- supplies
Vdd   vdd   0     {vdd}
* IBBUF comes from its own supply, so iq_ua is the buffer's own VDD current
Vbias vbias 0     {vdd}
Ibias vbias ibb   200n
Ven   en    0     {vdd}

* ---------------------------------------------------------------- input
* 10 mV step at 2 us, reset level from 6 us, 13.3 V/us fall from 7 us,
* 0.8 V reset step at 10 us
Vin   vin   0     pwl(0 0.7 2u 0.7 2.001u 0.71 6u 0.71 6.001u 1.1 7u 1.1 7.06u 0.3 10u 0.3 10.001u 1.1 16u 1.1)
Rin   vin   in    1k

* ---------------------------------------------------------------- device under test
X1 vdd 0 in out ibb en ctia_buffer

* ---------------------------------------------------------------- ADC load
Vload out   out_l 0
Cload out_l 0     2p

* ---------------------------------------------------------------- ramp state
* A second buffer follows a 6.7 V/us fall (3 uA on 450 fF) and gets a 5 mV
* step halfway down; the step response is the difference from a run
* without the step, so the margin is read in the ramp's own operating point.
.param rstep=0
Vdd2   vdd2  0     {vdd}
Ibias2 vbias ibr   200n
Vramp  vr    0     pwl(0 1.1 3u 1.1 3.12u 0.296)
Vrstep rin   vr    pwl(0 0 3.05u 0 3.0502u {rstep})
X2 vdd2 0 rin rout ibr en ctia_buffer
Cload2 rout  0     2p

.control
save v(in) v(out) i(vdd) i(vload) v(rin) v(rout)

* ---------------------------------------------------------------- DC gain
dc vin 0.3 1.1 5m
let slope = deriv(v(out))/deriv(v(in))
meas dc gain_min min slope from=0.35 to=1.05

* ---------------------------------------------------------------- transient
tran 1n 16u
let vdd_ua  = -i(vdd)*1e6
let sink_ua = -i(vload)*1e6
meas tran iq_ua   avg vdd_ua  from=14u to=15.9u
meas tran sink_ua max sink_ua from=7u  to=7.3u

* levels are read from a 1 ns grid, because meas would print them as figures
linearize v(out)
let out    = v(out)
let before = out[1990]
let after  = out[5900]
let peak   = vecmax(out[2000,4000])

* small step: overshoot and the equivalent phase margin
let overshoot = (peak - after)/(after - before)
if overshoot < 1e-4
  let overshoot = 1e-4
end
let log_os        = ln(overshoot)
let zeta          = -log_os/sqrt(pi^2 + log_os^2)
let pm_rad        = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let overshoot_pct = 100*overshoot
let pm_est_deg    = pm_rad*180/pi
echo "overshoot_pct = $&overshoot_pct"
echo "pm_est_deg = $&pm_est_deg"

* reset step: last time OUT is outside 2 mV of its final level
let reset_level = out[15900]
let outside     = abs(out[10000,15900] - reset_level) gt 2m
let settle_us   = vecmax(outside*time[10000,15900])*1e6 - 10
echo "settle_us = $&settle_us"

* ---------------------------------------------------------------- ramp state
set wr_singlescale
set wr_vecnames
tran 0.02n 3.1u 2.9u 0.05n
wrdata ramp_base.txt v(rin) v(rout)
alterparam rstep=5m
reset
tran 0.02n 3.1u 2.9u 0.05n
wrdata ramp_up.txt v(rin) v(rout)
alterparam rstep=-5m
reset
tran 0.02n 3.1u 2.9u 0.05n
wrdata ramp_down.txt v(rin) v(rout)
.endc

.end
