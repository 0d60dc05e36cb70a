ctia_amp block testbench
* ============================================================================
* amp_block.spice         integrator amplifier gain, stability and drive
* ============================================================================

.param vref = 1.1
.param cf   = 450f
.param cin  = 630f
.param cbuf = 25f

* ---------------------------------------------------------------- supplies
Vdd    vdd   0     {vdd}
Vrstl  rstl0 0     0
Rrstl  rstl0 rstl  50
Vrsth  rsth0 0     {vdd}
Rrsth  rsth0 rsth  50
Ven    ens   0     {vdd}
Ren    ens   en    50

* ---------------------------------------------------------------- open loop
* The inductor closes the loop at DC only, and the shift source sets OUT.
Vref2  ref2s 0     {vref}
Rref2  ref2s ref2  1k
Ib2    vdd   ib2   200n
X2     vdd 0 ref2 inn2 out2 rstl ib2 en ctia_amp
Lfb2   out2  fb2   1e12
Vsh2   inn2  fb2   0.4
Cac2   inn2  ac2   1
Vac2   ac2   0     dc 0 ac 1
Cser2  out2  mid2  {cf}
Cin2   mid2  0     {cin}
Rmid2  mid2  0     1g
Cbuf2  out2  0     {cbuf}

* ---------------------------------------------------------------- integrating loop
* The 1 Gohm path sets the DC point only, and 0.4 nA into IN puts OUT at 0.7 V.
Vref3  ref3s 0     {vref}
Rref3  ref3s ref3  1k
Ib3    vdd   ib3   200n
Vm3    vdd   vdd3  0
X3     vdd3 0 ref3 in3 outa3 rstl ib3 en ctia_amp
Vi3    outb3 outa3 dc 0 ac 1
Ii3    0     outa3 dc 0 ac 0
Cf3    in3   outb3 {cf}
Rdc3   in3   outb3 1g
Cin3   in3   0     {cin}
Cbuf3  outb3 0     {cbuf}
Iph3   0     in3   0.4n

* ---------------------------------------------------------------- reset loop, 17 kohm switch
Vref4  ref4s 0     {vref}
Rref4  ref4s ref4  1k
Ib4    vdd   ib4   200n
X4     vdd 0 ref4 in4 outa4 rsth ib4 en ctia_amp
Vi4    outb4 outa4 dc 0 ac 1
Ii4    0     outa4 dc 0 ac 0
Cf4    in4   outb4 {cf}
Rsw4   in4   outb4 17k
Cin4   in4   0     {cin}
Cbuf4  outb4 0     {cbuf}

* ---------------------------------------------------------------- reset loop, 4 kohm switch
Vref5  ref5s 0     {vref}
Rref5  ref5s ref5  1k
Ib5    vdd   ib5   200n
X5     vdd 0 ref5 in5 outa5 rsth ib5 en ctia_amp
Vi5    outb5 outa5 dc 0 ac 1
Ii5    0     outa5 dc 0 ac 0
Cf5    in5   outb5 {cf}
Rsw5   in5   outb5 4k
Cin5   in5   0     {cin}
Cbuf5  outb5 0     {cbuf}

* ---------------------------------------------------------------- sink drive
* IN overdriven by 0.1 V with OUT held at the bottom of the ramp
Vref6  ref6s 0     {vref}
Rref6  ref6s ref6  1k
Vin6   in6s  0     {vref+0.1}
Rin6   in6s  in6   1k
Ib6    vdd   ib6   200n
X6     vdd 0 ref6 in6 out6 rstl ib6 en ctia_amp
Vout6  out6  0     0.3

* ---------------------------------------------------------------- slew
* 6 uA steps into the integrator stand-in at 1 us, after the 1 Gohm path has
* set OUT near VREF. The slew is taken from 0.95 V to 0.45 V at OUT, and the
* step ends after 200 ns so that IN is not driven far above the supply.
Vref7  ref7s 0     {vref}
Rref7  ref7s ref7  1k
Ib7    vdd   ib7   200n
X7     vdd 0 ref7 in7 out7 rstl ib7 en ctia_amp
Cf7    in7   out7  {cf}
Rdc7   in7   out7  1g
Cin7   in7   0     {cin}
Cbuf7  out7  0     {cbuf}
Iph7   0     in7   PWL(0 0 1u 0 1.001u 6u 1.2u 6u 1.201u 0)

.control
set num_threads=1
save all

* ---------------------------------------------------------------- loop gain
ac dec 40 10 1g
let tv3 = -v(outa3)/v(outb3)
let tv4 = -v(outa4)/v(outb4)
let tv5 = -v(outa5)/v(outb5)
let a2  = v(out2)
alter vi3 acmag = 0
alter vi4 acmag = 0
alter vi5 acmag = 0
alter ii3 acmag = 1
alter ii4 acmag = 1
alter ii5 acmag = 1
ac dec 40 10 1g
let ti3 = -(1 + i(vi3))/i(vi3)
let ti4 = -(1 + i(vi4))/i(vi4)
let ti5 = -(1 + i(vi5))/i(vi5)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let t4 = (ac1.tv4*ti4 - 1)/(ac1.tv4 + ti4 + 2)
let t5 = (ac1.tv5*ti5 - 1)/(ac1.tv5 + ti5 + 2)
let mag3 = abs(t3)
let mag4 = abs(t4)
let mag5 = abs(t5)
let ph3 = 180/pi*cph(t3)
let ph4 = 180/pi*cph(t4)
let ph5 = 180/pi*cph(t5)
let mag2 = abs(ac1.a2)
let fmhz = real(frequency)/1e6
let pm3 = 180 + ph3
let pm4 = 180 + ph4
let pm5 = 180 + ph5
meas ac ugf_mhz          find fmhz when mag2=1 fall=1
meas ac fc_mhz           find fmhz when mag3=1 fall=1
meas ac pm_deg           find pm3  when mag3=1 fall=1
meas ac pm_reset_17k_deg find pm4  when mag4=1 fall=1
meas ac pm_reset_4k_deg  find pm5  when mag5=1 fall=1
let pm_reset_deg = min(pm_reset_17k_deg, pm_reset_4k_deg)
set pm_reset_deg = "$&pm_reset_deg"

* ---------------------------------------------------------------- DC gain over the output range
* Each point is an operating point and a single-frequency run, since a
* DC sweep cannot resolve microvolts at the input. The swing is the range
* of OUT over which the open-loop gain stays at 60 dB or more.
set vout_min = 9
set vout_max = -9
set gain_min = 999
foreach shift -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alter vsh2 dc = $shift
  op
  let vo = v(out2)
  set vnow = "$&vo"
  ac lin 1 0.1 0.1
  let vo = $vnow
  let gdb = db(v(out2))
  let vlo = $vout_min
  let vhi = $vout_max
  let gmin = $gain_min
  if gdb >= 60
    if vo < vlo
      set vout_min = "$&vo"
    end
    if vo > vhi
      set vout_max = "$&vo"
    end
  end
  if vo >= 0.3
    if vo <= 1.1
      if gdb < gmin
        set gain_min = "$&gdb"
      end
    end
  end
end
alter vsh2 dc = 0.4
ac lin 1 0.1 0.1
let gain_db = db(v(out2))
set gain_db = "$&gain_db"

* ---------------------------------------------------------------- quiescent current, sink and slew
* Gear integration, since the trapezoidal rule stalls on this combined deck
* at ff_hot although each stand-in alone runs.
option method=gear
tran 0.2n 1.5u
let isupply = i(vm3)*1e6
let isink = -i(vout6)*1e6
let vslew = v(out7)
meas tran iq_ua    avg isupply from=0.5u to=0.95u
meas tran isink_ua avg isink   from=0.5u to=0.95u
* first samples below each level, kept out of the printed figures
let late    = time gt 1.001u
let t_upper = vecmin(time + 1*(1 - late*(vslew lt 0.95)))
let t_lower = vecmin(time + 1*(1 - late*(vslew lt 0.45)))
let slew_vus = 0.5/(t_lower - t_upper)/1e6

echo "gain_db = $gain_db"
echo "gain_min_db = $gain_min"
echo "pm_reset_deg = $pm_reset_deg"
echo "slew_vus = $&slew_vus"
echo "vout_min_v = $vout_min"
echo "vout_max_v = $vout_max"
.endc

.end
