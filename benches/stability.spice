* stability.spice         loop gain of the integrator and the buffer
* ============================================================================
* The blocks are wired as in the channel, with a probe at the amplifier output
* (Tian's method, two runs each). While integrating, 100 Mohm across the bank
* gives the loop a DC point. It sets a zero near 3.5 kHz, far below crossover.
* The release state (RST low, reset switch still closed, reset compensation
* in) lasts only the bank's release delay, so its operating point is held by
* pulling RSTS to VDD through 100 ohm, which overrides the bank's own drive.
* The buffer's loop is inside its cell, where no probe can go, so its phase
* margin is estimated from the overshoot of 10 mV steps into 2 pF, as the
* second-order loop with that overshoot. The estimate reads low where a zero
* adds overshoot.

.include detector.spice

.param vac=1 iac=0 rstv=0 hold=0 g1=1 g2=1 b0=0.7 b1=0.71

* supplies, references and controls
Vdd    vdd   0     {vdd}
Vhvs   hvs   0     {vhv}
Rhv    hvs   vhv   1k
Rcath  hvs   cath  1k
Vrefs  refs  0     1.1
Rref   refs  vref  1k
Vrst   rst0  0     {rstv*vdd}
Rrst   rst0  rst   50
Vg1    g1s   0     {g1*vdd}
Rg1    g1s   g1    50
Vg2    g2s   0     {g2*vdd}
Rg2    g2s   g2    50
Ven    ens   0     {vdd}
Ren    ens   en    50
Vtrig  trig  0     0

* channel with the probe between amplifier and VINT
Xdet   cath  det   trig  detector iph=0
Xbias  vdd 0 en ibamp ibbuf iblim                 ctia_bias
Xlim   vdd 0 vhv en rsts vref det in iblim        ctia_limiter
Xamp   vdd 0 vref in vinta rsts ibamp en          ctia_amp
Vprb   vinta vint  dc 0 ac {vac}
Iprb   0     vint  dc 0 ac {iac}
Xbank  vdd 0 in vint vref rst g1 g2 rsts         ctia_bank
Xbuf   vdd 0 vint out ibbuf en                    ctia_buffer
Cadc   out   0     2p
Rdc    in    vint  100meg noisy=0
Rhold  rsts  vdd   {hold ? 100 : 1e18} noisy=0

* Operating points. The integrating state has no DC point that Newton's
* method finds at ss_cold with the bank drawn: IN, VINT, the bank's sampled
* supply VDDS and the switch's MID well are held only by subthreshold and
* junction currents there. So every analysis takes its operating point from
* a 0.5 ms transient (optran, 1 us steps) that starts from the state right after a reset:
* IN and VINT at VREF, VDDS and DZ at VDD as the reset sampled them, the dark
* anode at IN, the cathode at VHV. The servo, the bias and the amplifier settle from there, as
* they do in the channel; the 100 Mohm across the bank settles VINT to the
* amplifier's offset within 45 us. The integrating state is printed in the
* run's log. VDDS ends 23 to 29 mV above VDD there, kicked as the bank's
* other nodes start from zero; it only biases gates of switches that are off.
.ic v(in)=1.1 v(vint)=1.1 v(vinta)=1.1 v(det)=1.1 v(xbank.vdds)={vdd}
+ v(xbank.dz)={vdd} v(xbank.ztvb)={vdd} v(cath)={vhv} v(vhv)={vhv}

* wire loads of the nets between the cells
.include ../netlist/channel_loads.spice

* buffer alone, 10 mV steps into 2 pF
Xbias2 vdd 0 en b2amp b2buf b2lim                 ctia_bias
Rb2amp b2amp 0     1meg
Rb2lim b2lim 0     1meg
Vbin   bins  0     PULSE({b0} {b1} 1u 1n 1n 10u 20u)
Rbin   bins  bin   1k
Xbuf2  vdd 0 bin bout b2buf en                    ctia_buffer
Cadc2  bout  0     2p

.control
set wr_singlescale
set wr_vecnames

* integrating, 450 fF
alterparam rstv=0
alterparam g1=1
alterparam g2=1
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
* the integrating state, for the log
op
print v(vint) v(in) v(out) v(xlim.vgl) v(xbank.vdds) v(xbank.dz) v(xbank.ztvb) v(det) v(xbank.mid) v(rsts)
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_integrate_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_integrate_i.txt v(vinta) v(vint) i(vprb)

* in reset, each range
alterparam rstv=1
alterparam g1=0
alterparam g2=0
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_reset1_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_reset1_i.txt v(vinta) v(vint) i(vprb)

alterparam g1=1
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_reset2_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_reset2_i.txt v(vinta) v(vint) i(vprb)

alterparam g1=0
alterparam g2=1
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_reset3_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_reset3_i.txt v(vinta) v(vint) i(vprb)

alterparam g1=1
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_reset4_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_reset4_i.txt v(vinta) v(vint) i(vprb)

* release state, each range
alterparam rstv=0
alterparam hold=1
alterparam g1=0
alterparam g2=0
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_release1_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_release1_i.txt v(vinta) v(vint) i(vprb)
alterparam g1=1
alterparam g2=0
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_release2_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_release2_i.txt v(vinta) v(vint) i(vprb)
alterparam g1=0
alterparam g2=1
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_release3_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_release3_i.txt v(vinta) v(vint) i(vprb)
alterparam g1=1
alterparam g2=1
alterparam vac=1
alterparam iac=0
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_release4_v.txt v(vinta) v(vint) i(vprb)
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 1u 0.5m 0
ac dec 40 1k 1g
wrdata loop_release4_i.txt v(vinta) v(vint) i(vprb)
alterparam hold=0

* buffer steps
alterparam b0=0.7
alterparam b1=0.71
reset
optran 0 0 0 1u 0.5m 0
tran 1n 8u
wrdata buffer_rise.txt v(bout)
alterparam b0=0.71
alterparam b1=0.7
reset
optran 0 0 0 1u 0.5m 0
tran 1n 8u
wrdata buffer_fall.txt v(bout)
.endc
.end
