* servo.spice           margin of the limiter's VGL servo, from its steps
* ============================================================================
* The VGL servo (replica, error pair, pull-up from VHV, hold capacitor) is a
* loop inside the limiter with no pin on it, so no probe can break it. Its
* phase margin is read as the buffer's is: a 2 mV step on the limiter's VREF
* moves the servo's target, and the overshoot of VGL against a run without
* the step gives the second-order loop with that overshoot. IN is held at
* 1.1 V, as the amplifier holds it, and the dark detector sits on DET. Each
* case starts from a ramped power-up with a 10 us reset; the step comes 30 us
* after RST falls (integrating) or 5 us after RST rises again (in reset,
* with the pull-up boost on), at VHV 3.3 V and 9 V.

.include detector.spice

.param vhvb=9 vstep=0 tstep=40u rston=0
.param tup=1u

Vdd    vdd   0     PWL(0 0 {tup} {vdd})
Vhvs   hvs   0     PWL(0 0 {tup} {vhvb})
Rcath  hvs   cath  1k
Rhv    hvs   vhv   1k
Ven    ens   0     PWL(0 0 {tup} {vdd})
Ren    ens   en    50
* RST high until 10 us; with rston set, high again from 35 us
Vrst   rsts  0     PWL(0 0 {tup} {vdd} 10u {vdd} 10.001u 0 35u 0 35.001u {rston*vdd})
Rrst   rsts  rst   50
Vrefs  refs  0     PWL(0 0 {tup} 1.1 {tstep} 1.1 {tstep+1n} {1.1+vstep})
Rref   refs  vref  1k
Vins   ins   0     PWL(0 0 {tup} 1.1)
Rin    ins   in    1k
Vtrig  trig  0     0

Xdet   cath  det   trig  detector
Xbias  vdd 0 en ibamp ibbuf iblim                 ctia_bias
Rbamp  ibamp 0     1meg
Rbbuf  ibbuf 0     1meg
Xlim   vdd 0 vhv en rst vref det in iblim         ctia_limiter
Cw_det   det   0  12f
Cw_in    in    0  30f
Cw_iblim iblim 0  75f

.control
set wr_singlescale
set wr_vecnames
save v(xlim.vgl) v(vref) v(rst)
foreach hv 3.3 9
  alterparam vhvb=$hv
  foreach state 0 1
    alterparam rston=$state
    if $state = 0
      alterparam tstep=40u
    else
      alterparam tstep=40u
    end
    foreach step 0 2m -2m
      alterparam vstep=$step
      reset
      tran 5n 80u 0 5n uic
      wrdata servo_{$hv}_{$state}_{$step}.txt v(xlim.vgl) v(vref) v(rst)
    end
  end
end
.endc
.end
