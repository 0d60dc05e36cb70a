.. ===========================================================================
.. design_review.rst       findings of the plan review and their cover
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan of the channel was reviewed before any circuit was designed, by
reviewers who had only the specification and the plan. The cases were worked
by calculation from the kit's model cards, and one limiter case was simulated
with a stand-alone sizing that is not part of this project. A second review
of the plan, by reading alone, added S1 to S3. The landed first circuit was
then reviewed with its benches run at the three corners (D1 to D5), and the
plan of the drawn core was read against it (L1 to L3). The channel with its
core drawn was reviewed in the same way (E1 and E2 here, the others with the
supply work), and the plan that followed was read against its figures (F1,
F2). The second buffer's plan was reviewed before it was built (B1 to B5) by
a reviewer who had only the specification and the plan, by calculation and
with small simulations of single devices and of a reduced sink loop of its
own, which are not part of this project. Severity is high where a row
of the specification fails at some corner, medium where a budget or margin is
lost, and low where only a measurement is at risk.

The table below lists each finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In reset only the selected units bridged the reset switch, so the
       50 and 150 fF ranges had 10 to 35 deg of phase margin.
     - high
     - Every range gate closes while RST is high, so 450 fF bridges the
       switch on every range, and extra Miller capacitance is switched in.
     - stability bench, reset on all four ranges (pm_reset); settle bench
       on 450 and 50 fF
   * - R2
     - A plain NMOS flipped voltage follower could not pass the 0.8 V ramp
       and lost 12 to 19% of gain to body effect.
     - high
     - Input device with its body on its own source, shunt gate
       level-shifted from the input device's drain.
     - buffer_block bench (least dOUT/dIN over 0.35 to 1.05 V); function
       bench prints the gain at VINT and at OUT
   * - R3
     - A clamp level taken from a PMOS threshold spanned 1.31 to 1.76 V,
       and IN kept creeping towards 1.95 V while saturated.
     - high
     - VGL is set by a replica servo, and a clamp input holds IN at
       VREF + 0.15 V.
     - clamp bench, 2.5 ms saturated and 200 pA on 50 fF; limiter_block
       bench
   * - R4
     - The MIM corners alone move a 50 fF unit by -14 to +17%, past a
       function bar taken against the nominal capacitance.
     - high
     - The every-corner function row is held against the bank's own
       capacitance at the corner; the typical row keeps the nominal one.
     - function bench, both figures on every range
   * - R5
     - 3 uA held through a 100 kohm reset path drops the reset level by
       0.3 V.
     - high
     - Reset path of 17 kohm or less at ss_cold, with the lvt PMOS halves
       sized to carry it alone.
     - slope bench with the light held through reset (prints the reset
       level); bank_block bench (rreset_kohm)
   * - R6
     - pfet_01v8 diodes and mirrors leave no headroom at 1.7 V and -40 C.
     - high
     - Every PMOS that sets a gate node in the amplifier is lvt.
     - amp_block bench at ss_cold
   * - R7
     - Finite gain and IN-to-VINT coupling eat the ratio window at ff_hot.
     - medium
     - DC gain of 75 dB or more; IN-to-VINT coupling of 0.5 fF or less in
       the drawn bank.
     - ratio rows under mismatch; amp_block bench (gain_db)
   * - R8
     - The first stage runs out of slew current at ss_cold.
     - medium
     - (Cc/Cf) x 3 uA held under 0.6 of the tail at ss_cold.
     - slope bench at every corner
   * - R9
     - Reference branches were missing from the power budget.
     - low
     - Budget restated with 0.6 uA of reference branches.
     - power bench
   * - R10
     - A fully-on nfet_g5v0d10v5 has negative thermal noise in the kit, so
       .noise can read low or nan.
     - low
     - The noise bench prints the limiter's own part and fails on a
       negative or nan one.
     - noise bench
   * - R11
     - After a quench the detector current settles at whatever leaks out
       of IN (9 nA at ff_hot).
     - high
     - The servo's clamp input holds IN, so the limiter passes only what
       IN sinks.
     - clamp bench, detector current at the end of 2.5 ms
   * - R12
     - An avalanche that starts in reset is not quenched until reset ends.
     - medium
     - Reset is short while the detector is biased above breakdown, at
       most 3 us (datasheet, section 5).
     - clamp bench, trigger at the start of a 3 us reset
   * - R13
     - VHV up before VDD left the limiter on.
     - high
     - A VHV-powered pull-down holds VGL at VSS whenever VDD or EN is
       absent.
     - startup bench, VHV ramp with VDD at 0 (vgl_off_v, idet_off_na)
   * - R14
     - A drain-extended NMOS at 7 to 8 V draws substrate current past the
       VHV budget.
     - medium
     - No nfet_g5v0d10v5 conducts with more than 5 V across it.
     - power bench (ihv_na); limiter_block bench (ihv_na)
   * - R15
     - ngspice's default gmin adds about 1 pA per junction.
     - medium
     - gmin of 1e-15 in the configuration; 100 pA case on 50 fF.
     - function bench (error_100pa_pct)
   * - R16
     - The first frame after enable starts saturated, because the anode
       charged towards VHV while EN was low.
     - medium
     - After EN rises, four reset pulses of 2.5 us with 0.5 us gaps
       discharge the anode, and the next frame is the first that counts.
     - enable bench (row first_frame_after_enable)
   * - S1
     - After a saturation the clamp has pulled VGL down, and the tens of nA
       from VHV cannot restore it in a 2 us reset, so the next frame
       starts with the limiter off and saturates again.
     - high
     - While RST is high the servo recharges VGL from VHV with a larger
       current; the 50 nA limit holds while integrating.
     - saturation bench (row frame_after_saturation); limiter_block
       bench (vgl_recover_mv)
   * - S2
     - With a 15 us reset after enable, or a reset longer than 2 us, an
       avalanche can run longer than 5 us; the clamp bench only triggered
       inside a 2 us reset.
     - medium
     - The clamp bench triggers at the start of a 3 us reset.
     - clamp bench (quench_us); enable bench with the pulsed reset
   * - S3
     - On the 50 fF range the deselected plates step from VREF plus offset
       to VREF after the reset switch opens, a pedestal of eight offsets
       that can push the ramp out of range.
     - high
     - The deselected groups return to VREF while the reset switch is
       still closed, and the switch opens 238 to 322 ns later, after the
       reset loop has settled; a PMOS dummy cancels the switch's charge
       injection into IN.
     - pedestal bench (row pedestal, 10 mismatch samples at every
       corner); bank_block bench (delay_ns, qinj_fc)
   * - D1
     - ngspice's default chgtol (10 fC) and abstol (1 pA) are coarse for a
       femtocoulomb signal. The 100 pA case on 50 fF read 52.7% off at
       ff_hot.
     - medium
     - chgtol = 1e-18 and abstol = 1e-15 beside gmin in the configuration,
       and every figure made again.
     - every bench; function bench (error_100pa_pct)
   * - D2
     - The loop rang at about 25 MHz between the fall of RST and the
       opening of the reset switch, since the reset compensation followed
       RST. The 50 fF start level spread from -98 to +114 mV over 10
       mismatch samples at ff_hot.
     - high
     - The bank exports RSTS, the drive of its reset switch, and the
       amplifier's reset compensation and the limiter's reset boost follow
       it. The release state is a state of the stability bench, and the
       start-level step has its own row. Windows open after the release
       has settled.
     - stability bench (row pm_release); pedestal bench (row pedestal,
       10 samples at every corner); function and ratio benches refuse a
       ramp that is inside its window 0.3 us after the release. With the
       core extracted both rows first missed; the amplifier's own reset
       resistor R2 and the injection trim in the bank close them (Design
       failures, the amplifier's attempt 4 and the channel's pedestal
       entry)
   * - D3
     - At ff_hot OUT lags VINT by 30 ns on a 3 uA ramp and catches up
       inside the window, so slope_3u reads 6.9%.
     - high
     - The cause is the buffer's sink loop (Design failures, attempt 4),
       and no buffer change within the power limit kept the integrating
       margin. With the core extracted and the Miller capacitor at 8.5 um
       the row read 0.5 to 4.4% at OUT, but only because VINT ran 7% fast
       early in the ramp. Once the amplifier's reset compensation was
       repaired (R2), VINT is within 0.6% and OUT reads 6.0% at ff_hot.
       Attempts 5 to 7 are recorded. The second buffer (E1) closes the
       row.
     - slope bench at every corner
   * - D4
     - OUT sits 0.15 V (ff_hot) to 0.56 V (ss_cold) above VINT, so at
       ss_cold and 1.7 V OUT resets to 1.656 V.
     - medium
     - OUT's reset level, its lowest linear level, the buffer gain and
       INL at OUT are printed at every corner, and INL at OUT has a row.
     - inl bench (out_reset_v, out_low_v, buffer_gain, row ramp_inl_out);
       the window at each corner in the datasheet, section 6.2
   * - D5
     - Every channel bench reached its operating point only by ngspice's
       transient fallback at ss_cold.
     - medium
     - Transient benches power the channel up from zero with uic. The
       stability bench gives nodesets on the dark anode and the buffer's
       gate nodes.
     - signoff's notes on every bench
   * - L1
     - Magic extracts 2.47 fF between the plates of a 4.85 um MIM unit
       with full top-plate contact, which lowers the ramp gain by about 5%.
     - high
     - Each top plate is contacted by a narrow strip on one edge (0.87 fF
       extracted on one unit, about 0.95 fF with its via pad). In the
       drawn bank each unit still carries 1.42 to 1.71 fF beyond the
       device, so the unit is drawn at 4.76 um (48.2 fF of device) to be
       50 fF with its wiring. The reference stays the kit's capacitance:
       the nominal unit at the corner's sw_cap_mim_ca and sw_cap_mim_dw.
       The function bench also prints the error against the kit's device
       capacitance at the drawn size alone (device_error_pct).
     - function bench with the drawn bank at every corner; the one-unit
       extraction in the layout notes
   * - L2
     - Magic's default capacitance threshold would drop sub-femtofarad
       couplings.
     - low
     - None needed, since signoff's extraction keeps every capacitance.
     - none needed
   * - L3
     - The wires between separately drawn cells belong to no extracted
       netlist, so IN beside VINT is not counted.
     - medium
     - The channel netlist adds 0.5 fF from IN to VINT beside its
       estimated wire loads.
     - ratio rows with the bank extracted and the estimate in place
   * - E1
     - On the 3 uA ramp at ff_hot OUT starts about 30 ns late, overshoots
       to -13 V/us and rings at about 18 MHz. OUT - VINT moves from 313
       to 278 mV inside the window, which is the 7% at OUT against 0.6%
       at VINT.
     - high
     - The second buffer (Design failures, attempts 8 to 10 of the slope
       row): a Miller zero behind CF, a short sink and a larger GP
       network. The slope bench prints the buffer's share and the change
       of OUT - VINT inside OUT's window, and the share has a row.
     - slope bench at every corner (rows slope_3u and slope_buffer)
   * - E2
     - EN low left the amplifier's class-AB output stage and adaptive tail
       on, so the channel drew 31.7 uA at tt and 69 uA at ff_hot.
     - high
     - EN switches off the output devices and self-biased loops of the
       amplifier and the buffer, the amplifier parks VINT at VREF, and the
       bank's logic PMOS are drawn at L = 0.2 um to cut their leakage at
       ff_hot.
     - standby bench at every corner (row standby, VHV printed);
       standby_blocks bench for the split by block; enable bench (row
       first_frame_after_enable)
   * - E3
     - The limiter's VGL servo is a feedback loop whose margin no bench
       gave.
     - medium
     - A servo bench steps the servo's target (the limiter's VREF) by
       2 mV both ways, integrating and in reset, at VHV 3.3 V and 9 V, and
       reads the margin from VGL's overshoot against a run without the
       step. Integrating it has no overshoot (76 deg as read); in reset,
       with the pull-up boost raising the servo's tail, it read 38.5 deg
       at ff_hot, because the drawn REPS carried 28 fF of wiring. REPS now
       runs short tracks off VDD's, and RZ (70 kohm) in series with the
       hold capacitor puts a zero near the replica's source pole: 63.3,
       70.6 and 55.6 deg at tt, ss_cold and ff_hot (servo bench, signoff
       sim; the CI run is in the README). A 0.9 pF hold capacitor also
       met it but slowed the quench past 5 us (Design failures).
     - servo bench at every corner (row pm_servo); clamp bench (quench)
   * - E4
     - 20 mV of 100 kHz on VDD gave 3.4 mV peak to peak at VINT at tt,
       about 15 dB.
     - high
     - The psrr bench (ripple on VDD and on the controls' high levels,
       read against a run without it) and the psrr_blocks bench (ripple on
       one block's VDD at a time) split it: bank -16.4 dB, amplifier
       -19.5 dB, limiter -50.6 dB, bias -74 dB, buffer -107 dB, controls
       -64.5 dB at VINT (tt). The bank's share came from IN's PMOS halves
       in the VDD well, a gate at VDD on IN and the ZTVB trim plate; the
       redrawn bank has none of them, and its share is -41.5 dB (AC about
       the integrating point, tt), most of it through the keeper and the
       sampler of VDDS. The row reads 19.5 dB at tt: the amplifier's share
       is nearly all of it. Four attempts on the amplifier are recorded
       (Design failures, supply rejection); the best, cascode compensation
       with 300 fF, reached 34.9 dB at tt with every margin met but
       halved the slew rate and broke slope_buffer, so it was not kept.
       Not met; stands in signoff/pending (ctia:spec:psrr).
     - psrr bench at every corner (row psrr, OUT printed); psrr_blocks
       bench at tt
   * - E5
     - The bank's trim was a fixed metal capacitance, so the start-level
       step moved with VDD and process: -43.6 mV at ff, 85 C, 1.7 V.
     - high
     - The trim now tracks: the dummy M92 (PMOS, gate RSTS) takes back
       M85's holes, the dummy M93 (NMOS, gate DZ) M84's electrons, and a
       DZ plate under IN's metal 5 the rest, where DZ is driven from VDD
       sampled at the release (VDDS on a 0.21 pF MIM capacitor, held by an
       hvt keeper). Nominal 50 fF step on the final drawing -2.7, 13.4 and
       2.3 mV at tt, ss_cold and ff_hot, -14.2 mV at ff, 85 C, 1.7 V and
       23.7 mV at ss, -40 C, 1.7 V with low passives (signoff sim); the
       row with ten mismatch samples is in the README, the crossings in
       doc/crossings.rst.
     - pedestal bench at every corner (row pedestal); make crossings
       (pedestal)
   * - E6
     - A coarse trapezoidal step reads numerical ringing as a start-level
       step.
     - medium
     - The pedestal bench integrates with gear at 5 ns. With the redrawn
       bank the function and inl benches (20 ns and 0.5 us steps) saw the
       same ringing as a -90 mV and a -14 mV move of VINT after the
       release and stopped on their own checks; they and the model's
       channel runs now integrate with gear too. The psrr bench reads a
       100 kHz sine from 2 us after the release at a 10 ns step, beside a
       run without ripple, and the servo bench steps at 5 ns.
     - pedestal, function and inl benches; psrr and servo benches
   * - E7
     - The stability bench's operating points at ss_cold rest on
       ngspice's transient fallback.
     - medium
     - With the drawn bank no state of the bench converged by Newton's
       method at ss_cold, and the fallback's 10 us transient from zero gave
       a state the channel never has (24.9 deg). Every analysis now takes
       its operating point from a 0.5 ms transient that starts from the
       state after a reset (IN, VINT and the anode at VREF, VDDS at VDD,
       the cathode at VHV), and the integrating state is printed in the
       run's log (VINT 1.098 V, VGL 2.415 V, OUT 1.659 V at ss_cold).
       pm_integrate reads 51.0, 51.5 and 49.8 deg at ss_cold, tt and
       ff_hot (stability bench, signoff sim on b745b58), the same at
       tt and ff_hot as Newton's points gave, and 51.0 deg with a 1 ms
       transient. At the crossing of slow transistors, -40 C, 1.7 V and
       low passives the channel's bench reads 40.4 deg (make crossings),
       which stays listed.
     - stability bench at every corner (rows pm_integrate, pm_reset,
       pm_release); make crossings (stability)
   * - F3
     - 40 dB cannot be met by the 0.5 fF layout allowance alone; the
       shares are 0.3 fF from VDD into IN, the amplifier's own 46 dB and
       VGL at most 0.5% of the ripple.
     - high
     - IN's coupling in the extracted bank is 0.011 fF to VDD and none to
       ZTVB; DZ (7.8 fF to IN) and RSTS (1.3 fF) hold still while
       integrating, and the bank's whole share is -41.5 dB, about 0.4 fF
       equivalent. The amplifier's share is -19.5 dB against 46 dB, and
       VGL carries 1.59% of the ripple against 0.5% (signoff/pending:
       ctia:spec:psrr, vgl_ripple).
     - psrr and psrr_blocks benches
   * - F4
     - The low-noise mode needs beta Cc near 200 fF (4.3 pF of Cc on 50
       fF), and its costs break rows if it is on for them.
     - medium
     - Not built: the mode is left to a later issue of the plan, and the
       read-noise stretch row stays missed (signoff/pending:
       stretch_read_noise, low_noise_mode).
     - none yet (noise bench gives today's 990 to 1080 e)
   * - F5
     - Figures of the plan were wrong as written (overshoot at 45 deg, the
       buffer's share, the power budget, the buffer's current limit, the
       6 uA window).
     - low
     - Corrected in the plan; the project's rows use the corrected figures
       (pm_buffer_ramp at least 60 deg, slope_buffer, power).
     - slope and buffer_block benches, power bench
   * - F1
     - A budget on OUT - VINT at the same instant fails any follower, since
       a 10 mV bar on a ramp whose slope builds from 6.5 to 8.6 V/us needs
       a 4.8 ns delay.
     - medium
     - The buffer is held to its share of the slope error, OUT's error
       over its own window less VINT's over its own.
     - slope bench (row slope_buffer)
   * - F2
     - The input device's extra current explains only 40 mV of the 131 mV
       rise of OUT - VINT; the rest was read as headroom.
     - medium
     - Measured before a structure was chosen: an ideal 0.15 V level shift
       at the sink's gate moved the share by 0.15 points, while damping
       the sink loop moved it from 5.4 to 1.6% (stand-alone buffer on the
       channel's VINT). The second buffer damps the loop and keeps the
       input device in saturation (0.11 V or more at the window's end,
       ff_hot).
     - slope bench at ff_hot; Design failures, attempt 8
   * - B1
     - With the ramp's operating point held (MCN and MP off, 1.3 uA in the
       input device, 13.7 uA in the sink), the sink loop of the planned
       buffer had 22 deg at ff_hot and 23 deg at ss_cold in the
       reviewer's reduced loop, and the planned margins came only from
       steps at rest.
     - high
     - Confirmed on the real buffer: 5 mV steps on a steady ramp overshot
       by 25 to 32%. CF grew to 10 um behind 56 kohm, and the margin on
       the ramp has its own row.
     - buffer_block bench (row pm_buffer_ramp, 6.7 V/us, both senses)
   * - B2
     - The planned 40/2 input device has 158 to 177 fF of gate against 40
       to 44 fF for 20/1, and a negative input conductance on the ramp
       near the integrator's crossover.
     - high
     - Seen in the channel too (slope_3u 6.98% at ss_cold). The input
       device stays 20/1.
     - slope and stability benches at every corner
   * - B3
     - With 40/2 at ss_cold and 1.7 V, OUT would reset 4 mV below VDD, and
       the source device would work in triode over the window's top.
     - high
     - Gone with 20/1. The 41 mV that OUT keeps below VDD at ss_cold stays
       an open item (out_headroom).
     - inl bench (out_reset_v)
   * - B4
     - The input device does not stay near its bias on the ramp, and the
       fold device MCN stays on its drain node.
     - medium
     - Not fixed. Once the sink's gate rises MCN is off, so the input
       device carries MBOT's whole current and the Miller current, 1.8 to
       2.6 uA against 0.24 to 0.31 uA at rest. The Miller current is what
       damps the loop on the ramp, and a drain node without MCN needs an
       open-loop bias of the source device, which the 41 mV headroom at
       ss_cold does not allow. Stands in signoff/pending.
     - slope bench; signoff/pending (buffer_input_current)
   * - B5
     - The buffer's margin is an estimate from step overshoot, which reads
       a loop with a zero only approximately.
     - low
     - The estimate is kept for pm_buffer, as the buffer's loop has no
       place for a probe, and the same estimate is taken on the ramp.
     - stability bench (pm_buffer); buffer_block bench (pm_buffer_ramp)
   * - Q1
     - An avalanche 0.6 to 1 us before a reset ran 6 to 20 us: the quench
       stopped just under breakdown, and the reset restored the bias.
     - high
     - A trip pulls VGL to VSS once saturated.
     - clamp bench (quench_time, quench_time_low_supply)
   * - T1
     - The 3 uA slope read 5.96% at ff, -40 C, 1.7 V on the drawn channel:
       IN was still settling as the window passed.
     - high
     - M16 at L = 1, M17 in 0.6 um fingers, R1 138 kohm; REPS apart from X1.
     - channel_slope bench (slope_3u_drawn)
