.. ===========================================================================
.. failures.rst            design failures met, with cause and fix
.. ===========================================================================

Design failures
===============

Each failure met while designing the channel is kept here with its cause and
its fix, newest last.

1. Failures
-----------

The list below is in the order the failures were met. Each names the cell, the
cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cell
     - Cause
     - Fix
   * - ctia_bias
     - A NOR-based start-up latch powered up with its sense node mid-rail at
       tt, so the core stayed off and the latch drew 1.1 uA. At ff its weak
       pull-down outran the mirror copy and forced 2.5 uA outputs.
     - A capacitor-armed start-up: 100 fF lifts the start-up node with the
       VDD ramp, a PMOS arms it while EN is low, and a copy of the core diode
       disarms it. No static current.
   * - ctia_bias
     - A deck parameter named ``ln`` collided with ngspice's ln() function.
     - Renamed.
   * - ctia_buffer
     - An NMOS-input follower cannot reach the window: OUT = IN - Vgs falls
       below zero at IN = 0.35 V (lvt Vgs is 0.43 V at ss_cold).
     - PMOS input device in its own well, body on OUT.
   * - ctia_buffer
     - An lvt PMOS input at L = 0.5 gave a follower gain of 0.96 to 0.97.
     - L = 4.
   * - ctia_buffer
     - The sink and its replica at L = 0.25 or 0.15 raised the quiescent
       current to 1.4 and 3.3 uA through drain-induced barrier lowering.
     - L = 0.5.
   * - ctia_buffer
     - A limit cycle at ff_hot after the reset step, from the RC
       compensation at the source device's gate with 300 kohm and 0.5 pF.
     - Smaller RC, and a capacitor from the sink's gate node to OUT.
   * - ctia_buffer
     - The first cut settled in 2.06 to 2.09 us after a 0.8 V reset step:
       the source gate node could only be pulled down by the input device's
       200 nA into 0.4 pF.
     - 300 nA in the input device and the folding device, a short
       pfet_01v8 source device and a 0.33 pF compensation capacitor. Settling
       is now 0.94 to 1.19 us in the block bench.
   * - ctia_buffer
     - A wide lvt source device held its gate 50 mV below VDD at ff_hot,
       which put the pull-up mirror in triode and cut the gain to 0.97.
     - pfet_01v8 source device.
   * - ctia_buffer
     - Miller compensation from the source gate to OUT gave 18 to 42 deg.
     - Dropped for the RC to VDD.
   * - ctia_amp
     - The first stage drew 2.9 uA with 12 output units at L = 0.5.
     - 8 units at L = 2 and 1, 0.94 uA.
   * - ctia_amp
     - 62 dB of gain, from a PMOS source into the class-AB node and an lvt
       mirror at L = 1.
     - A 4:3 mirror feeds the class-AB pair, and mirror and pair are at
       L = 3.
   * - ctia_amp
     - A low-voltage cascode on the mirror ran at 0.12 and 0.20 V and added
       a pole.
     - Dropped.
   * - ctia_amp
     - 7 to 40 deg of phase margin from the long mirror pole and the output
       pole.
     - 100 kohm nulling resistor and a 295 fF Miller capacitor.
   * - ctia_amp
     - 20 deg of reset phase margin with a 4 kohm switch.
     - 520 fF of reset Miller capacitance switched in while RST is high.
   * - ctia_bank
     - An nfet_01v8 of 0.42/20 with no drain voltage found no operating point
       at ss, -40 C.
     - Two devices of L = 8 in series for the starved delay.
   * - ctia_limiter
     - A replica at MLIM's length needs k of about 1000, so MLIM of 420 um
       or more, which leaks far past 2 pA.
     - A long replica, first L = 4, which gave only 13.6 uA of capacity at
       ss, 85 C because the two devices track temperature at different
       current densities. Now L = 8, 21.3 uA there.
   * - ctia_limiter
     - The VHV reference sink would have sat at about 7 V of drain-source
       voltage, where substrate current is 85% of the channel current.
     - A cascode gated from a PMOS divider on VHV.
   * - ctia_limiter
     - A PMOS leaker with its gate at VHV drew 12 nA of GIDL and put 9 V
       across a 5 V oxide.
     - The divider's bottom tap feeds the VGL pull-down mirror instead.
   * - ctia_limiter
     - The pfet_g5v0d10v5 at L = 4 has strong impact ionisation at ff, which
       added 0.65 uA of pull-up in reset and saturated the servo.
     - L = 8, with the VHV drop split over three devices.
   * - ctia_limiter
     - A boost mirrored from IBLIM gave about 0.2 uA, so VGL was still
       440 mV low after one reset following a clamp.
     - A local boost reference at full gate drive, and boost fingers of equal
       width at L = 1; VGL now recovers within 2.2 mV.
   * - ctia_limiter
     - MLIM of W = 10 leaked 1.8 pA and let IN peak at 1.525 V at ff_hot.
     - W = 5.
   * - ctia_amp
     - In the channel the first amplifier had 32 deg of phase margin while
       integrating at tt (42 deg at ff_hot after a first retune): the long
       lvt mirror (L = 3) put a pole near 10 MHz, and the buffer's 0.5 pF of
       input capacitance and the bank's switches added lag that the block
       bench with ideal stand-ins did not show.
     - Cascoded input pair with a short, narrow lvt mirror, a 400 fF capacitor
       from the pull-up gate to the pull-down gate, and a 206 fF Miller
       capacitor with 170 kohm. In the channel: 58, 69 and 52 deg at tt,
       ss_cold and ff_hot (stability bench).
   * - ctia_amp
     - An lvt output PMOS of W/L 24 needed only 0.19 V of gate drive at
       ff_hot, which left the mirror in triode: 53 dB and 4.7 uA of output
       current.
     - The PMOS translinear loop at L = 2 and the output PMOS at W/L 2.5.
   * - ctia_amp
     - A fixed tail slewed with the Miller capacitor on a 3 uA ramp.
     - An adaptive tail that adds a third of the input current; the block
       bench slews at 10.7 to 11.8 V/us. The channel's 3 uA slope row is
       still missed (attempt 1 of the slope row).
   * - ctia_amp
     - ``<`` and ``>`` inside ``let`` in a .control block are taken as file
       redirections by ngspice.
     - ``lt`` and ``gt``.
   * - channel
     - The clamp bench ran for minutes on a 2.5 ms transient, because ngspice
       bounds the step by the print step when no maximum step is given.
     - Every long transient gives its maximum step.
   * - channel
     - Under mismatch the 50 fF range showed pedestals of up to 260 mV after
       the reset switch opened, so the ratio window started inside the step
       and C2/C1 read up to 4.25.
     - See the reset-release rows below.
   * - ctia_bank
     - A release delay of 60 to 83 ns opened the T switch before the reset
       loop had settled the step of the deselected groups, so 1 to 2 mV
       stayed on IN against 0.9 pF and became the pedestal.
     - Four L = 8 devices in series on 0.5 pF, a delay of 238 to 322 ns.
   * - ctia_bank
     - The IN-side PMOS of the T switch injected about 1.5 fC when it
       opened, a pedestal of -27 to -32 mV on 50 fF.
     - A PMOS dummy on IN driven by the opposite phase; the injected charge
       fell from 2.71 to 0.10 fC at ff_hot.
   * - ctia_bank
     - An NMOS half dummy doubled the leakage into IN at ff_hot (2.5 pA with
       the limiter).
     - Dropped, and the PMOS dummy resized.
   * - ctia_limiter
     - VGL jumped 40 mV when RST fell, because the pull-up boost decays with
       its diode node while the tail boost stopped at once; the step decayed
       over about 4 us and leaked charge into IN.
     - The servo tail is mirrored from a copy of the pull-up, so the two
       fall together.
   * - ctia_limiter
     - A full-size copy of the pull-up raised the VHV current at ff_hot to
       55 nA.
     - Two devices in series at half the current, with small mirror units.
   * - ctia_limiter
     - nfet_01v8 of 0.42 um per finger at L = 0.5 has no bin in the kit's
       models.
     - 0.55 um units.
   * - ctia_buffer
     - The 60/4 input device put about 0.5 pF of gate on VINT and followed a
       6.7 V/us ramp in bursts: the 3 uA slope at OUT was 36.7% off at tt,
       and the load slowed the integrator.
     - Input device 20/1 and 138 fF from the sink's gate node to OUT. The
       follower gain fell to 0.975 (budget 0.99).
   * - ctia_amp
     - A 206 fF Miller capacitor needed 1.4 uA on a 3 uA ramp against a
       0.8 uA tail, and a 4.7 MHz crossover settled too slowly for a window
       that starts 22 ns into the ramp (attempt 2 of the slope row).
     - 107 fF with 120 kohm, a 1.2 uA tail and a 1.5 times larger output
       stage: crossover about 11 MHz at 48 deg or more. The 3 uA row is met
       at tt and ss_cold, and missed at ff_hot.
   * - ctia_amp
     - A 232 kohm nulling resistor with the 107 fF capacitor left 22 deg of
       reset margin.
     - 120 kohm.
   * - ctia_buffer
     - A faster buffer (900 nA in the sink stack, a larger compensation
       capacitor) met the 3 uA row at every corner but left 6 deg of
       integrating margin at ss_cold, where the loop gain flattened between
       8 and 20 MHz and crossed again at 28.6 MHz.
     - Reverted (attempt 3 of the slope row, recorded here).
   * - ctia_buffer
     - A cascode on the input device (gate on IN) brought the gain back to
       0.996 but rang on an ideal ramp, with errors of 4 to 39%.
     - Dropped.
   * - channel
     - Every channel bench reached its operating point at ss_cold only by
       ngspice's transient fallback, and the stability bench in reset
       failed gmin and source stepping there. The buffer sits 44 mV under
       VDD in reset at ss_cold, and Newton's method did not find its gate
       nodes.
     - Transient benches power the channel up from zero (every supply and
       input ramped in 1 us, transients with uic, a 10 us first reset).
       The stability bench gives nodesets on the dark anode and on the
       buffer's GN and GP.
   * - channel
     - In the release window (RST low, reset switch still closed) the loop
       rang at about 25 MHz, because the reset compensation was switched
       out by RST 240 ns before the switch opened. The 50 fF start level
       spread from -98 to +114 mV over 10 mismatch samples at ff_hot.
     - The bank exports RSTS, its reset switch drive, and the amplifier's
       reset compensation follows it. The release state now has 51 deg
       or more of phase margin, and the start-level step is -2 to 23 mV
       at ff_hot (pedestal bench, 10 samples).
   * - benches
     - After the rename of the bank's T-switch drive to RSTS, the
       stability, startup and noise benches tied it to their own node
       rsts, the RST source ahead of its 50 ohm. The release state then
       gave the integrating figures exactly.
     - The RST source node is rst0 in those benches.
   * - measure.py
     - With the ramped power-up the slope and INL windows found their
       first level crossing during the power-up, not in the ramp, and
       error_3u_vint_pct read 99%.
     - Every window and the clamp's peak of IN start at the first fall of
       RST, or at the opening of the reset switch. A known-answer test
       with a power-up that falls through the window covers it.
   * - ctia_buffer
     - Attempt 4 of the slope row at ff_hot. The waveforms show VINT
       within 1.3% of its slope there once the reset compensation stays
       in until the switch opens, and OUT starting 30 ns late. At ff_hot
       the input device idles 0.15 V above VINT in weak inversion, and the
       sink gate GN (0.28 V) must rise 0.2 V, through the sink's gate and
       the 138 fF to OUT, before the sink can take the 13 uA that 2 pF
       needs at 6.7 V/us. OUT then catches up at 13 V/us inside the
       window (6.9%). A 40 um input device gave 6.7%, a 12 um sink 6.5%,
       a 5.6 um capacitor 5.8%, both 4.4%, and a 4.5 um capacitor with
       the 12 um sink 2.3%. Each smaller capacitor left 6 to 7 deg of
       integrating margin at ss_cold, where the loop gain crosses again
       near 29 MHz, as in attempt 3. A 200 kohm resistor in series with
       the input device's gate made OUT ring (7.9% at ff_hot).
     - Reverted, since a faster sink loop needs either more current than
       the power limit leaves or an isolation of the buffer's input that
       the series resistor did not give. The row was later met with the
       core extracted, where the slower integrator (8.5 um Miller
       capacitor) leaves the buffer time to follow.
   * - channel
     - In the release state at ss_cold the dark loop gain on 450 fF
       flattened at +7 dB between 1 and 20 MHz and crossed at 30 MHz with
       no phase margin. In reset the limiter's boost keeps the limiter
       conducting, so the detector capacitance loads IN and lowers the
       feedback factor, and the boost had already stopped with RST.
     - The limiter's reset boost follows RSTS too. The release state now
       has the reset state's margin (51.8 deg at ss_cold, stability
       bench on the schematic).
   * - ctia_bank (layout)
     - The first track order ran RSTS beside IN (1.16 fF) and beside the
       switch midpoint MID (4.9 fF). When the reset switch opened, RSTS
       kicked MID while the IN-side half was still on, and the extracted
       bank injected -3.1 fC into IN (bank_block at tt) against -0.17 fC
       on the schematic. The 50 fF start level stepped by 80 to 100 mV.
     - MID and RSTS take the bottom tracks beside the switch's NMOS
       halves, with G1 between them, and IN keeps the top track beside
       VREF. IN to RSTS is 0.56 fF and RSTS to MID 1.53 fF, and the bank
       injects -0.81 fC. The step with the whole core extracted is still
       over its 30 mV budget on 50 fF (signoff/pending).
   * - measure.py
     - With the core extracted the release dips IN by 30 to 45 mV and the
       start level rises for about 0.5 us, so a window placed below the
       extrapolated start level caught the dip, and at ss_cold OUT sat at
       VDD for the first microseconds of a 50 fF frame.
     - Gain windows are placed below the reset level, as the function
       row defines them, and are taken after the release has settled; a
       ramp already inside its window at that time fails the run.
   * - ctia_amp (layout)
     - With the amplifier extracted the integrating margin fell from 51.6
       to 38.9 deg and the reset margin from 50.5 to 34.1 deg at tt
       (stability bench), and the crossover from 11 to 7.3 MHz. The drawn
       wiring puts 75 fF on PG, 53 fF on NG, 34 fF on the mirror node XM
       and 25 to 39 fF on the cascode and tail nodes, against 2 to 5 fF
       estimated. Removing every extracted capacitance of the amplifier
       gave 49.2 and 46.5 deg.
     - The Miller capacitor went from 7 to 8.5 um (107 to 150 fF), which
       gives 51.3 to 52.6 deg integrating, extracted, with slope_3u met
       at OUT at every corner. The reset margin did not follow: a 24 um
       reset capacitor gave +0.6 deg, the 8.5 um Miller capacitor +0.3
       deg, and a 6 um reset-compensation switch or an added NMOS half
       nothing (ff_hot, extracted). These are its three recorded attempts,
       and the row stays open until the amplifier is redrawn compactly.
   * - ctia_bank (layout)
     - With the bank extracted the ramp gain was 6.05% low at tt and 5.67
       to 6.91% off at the corners (function bench), against 3.0 to 3.5%
       on the schematic. Each drawn unit carries 1.42 to 1.71 fF beyond
       the kit's device between IN and its bottom plate (the top-plate
       strip over the bottom plate and IN on metal 5 above the array),
       3% of a 50 fF unit.
     - Attempt 1: the unit is drawn at 4.76 um (48.2 fF of device), so
       that with its wiring it is 50 fF at tt. The function bench takes
       the corner's unit as the nominal 50 fF scaled by the device's
       capacitance at the corner over its capacitance at the kit's typical
       values, since the drawn wiring does not move with the MIM corner.
       Extracted: 2.62% at tt, 2.22% at ss_cold, 3.51% at ff_hot.
   * - ctia_amp
     - Attempt 4 of the reset margin. In reset the 810 fF reset capacitor
       was switched in series with the 120 kohm nulling resistor, which
       put the compensation zero at 1.4 MHz: above it the loop gain
       flattened (the +7 dB plateau seen in the release state at ss_cold)
       and crossed near 10 MHz, where the drawn wiring's poles on PG and
       NG left 34 deg. A larger reset capacitor, a larger Miller
       capacitor and a larger switch could not move that zero.
     - The reset capacitor has its own 40 kohm (R2, four segments of
       10.75 um) to PG, switched by M18. The reset crossover falls to 2.4
       to 3.5 MHz, with 67 to 75 deg in reset and 62 to 67 deg in the
       release state, extracted (stability bench), and reset settling
       stays at 1.24 to 1.50 us (settle bench).
   * - pedestal bench
     - Over 10 mismatch samples the 50 fF start-level step with the bank
       extracted spread from -9 to +49 mV at tt, in two groups. Run with
       a 1 ns step, the same samples gave 18 to 23 mV: trapezoidal
       integration at the 5 ns step rang on the reset switch's sub-ns
       edges and left a charge error of up to 1.5 fC on IN.
     - The pedestal bench integrates with ngspice's gear method, which at
       the 5 ns step gives 18.2 to 22.7 mV on the same samples, as the
       1 ns step does. Benches that measure slopes after the release
       keep the trapezoidal method.
   * - channel
     - With the core extracted the start-level step on 50 fF was 38 mV at
       tt, 51 mV at ss_cold and 34 mV at ff_hot (pedestal bench, gear,
       no mismatch), 1.7 to 2.6 fC of negative charge on IN when the reset
       switch opens. Extracting one block at a time at ss_cold gave 7 mV
       with none, 9 mV with the limiter, 14 mV with the amplifier and
       38 mV with the bank: the drawn 0.56 fF from RSTS to IN and the
       switch's channels at ss_cold's slower edges.
     - Attempt 1, the amplifier's own reset resistor R2: 30 mV at tt.
       Attempt 2, the limiter's boost on RST, so that it stops while the
       switch is still closed: 27 mV at tt. Attempt 3, the PMOS injection
       dummy M92 at 0.6 and 0.42 um: 23 and 18 mV at tt, but 44 and
       42 mV at ss_cold, since the dummy's channel charge falls with the
       corner as the switch's does. Attempt 4, kept: a ZTVB plate under
       IN's metal 5 (IN to ZTVB 1.44 fF) returns charge of the opposite
       sign that does not move with the corner, sized to balance ss_cold
       against ff_hot: 3.5, 18.7 and -20.1 mV at tt, ss_cold and ff_hot.
   * - ctia_buffer
     - With the reset resistor R2 in place, slope_3u at ff_hot went from
       1.0 to 6.0% at OUT with the core extracted, while VINT's own error
       went from 7.0 to 0.6% (slope bench). The row had been met only
       because VINT ran fast early in the ramp after the old release,
       which hid the buffer's lag. The sink loop's time constant, about
       CF / gm of the input device (138 fF over 7.5 uS, 18 ns), is
       close to the 22 ns at which the window opens.
     - Attempts 5 to 7, none kept. A smaller sink capacitor CF alone
       (5.6, 4.5 and 3.8 um): 5.66, 5.42 and 5.31%, margins kept. A
       900 nA sink stack (0.54 uW more) with CF at 8 or 6.5 um and the
       GP capacitor at 16 or 20 um: 4.30 and 2.99%, but 36.7 to 38.6 deg
       of buffer margin at ss_cold. The input device at 400 nA from a
       200 nA pull-up (no extra power) with CF at 5.6 or 4.5 um: 4.04
       and 3.16%, but the integrating loop gain crossed again at ss_cold
       (23 deg), as did a 700 or 800 nA stack and a 12 um sink. The row
       stands in signoff/pending at 6.04%.
   * - channel
     - At the crossings, with the bank's trim in place, the 50 fF
       start-level step reads -43.6 mV at fast transistors, 85 C and
       1.7 V, and 32.9 mV at slow transistors with low passives (make
       crossings, nominal), against 30 mV. The trim's metal capacitance is
       fixed, while the charge that the reset switch leaves on IN moves
       with VDD and the process: fast and hot reads 11.6 to 22.3 mV at
       1.95 V (10 samples) and -43.6 mV at 1.7 V.
     - None yet. A trim that tracks the switch, such as a dummy switch
       driven by ZTVB, is the next attempt. The case stands in
       signoff/pending.
   * - ctia_buffer
     - Attempt 8 of the slope row. The first buffer was driven alone by
       the VINT waveform of the channel's 3 uA slope run, which gives the
       buffer's own share of the error (OUT's slope over its own window
       against VINT's over its own, over the buffer's DC gain): +5.4% at
       ff_hot, +2.5% at tt, -0.5% at ss_cold. On the ramp the input
       device M1 carries 1.3 to 1.9 uA against its 0.3 uA bias (MBOT's
       whole 0.6 uA once MCN cuts off, plus the Miller current through CF)
       and OUT rings at about 25 MHz. An ideal 0.15 V level shift between
       GN and the sink's gate moved the share by 0.15 points, so M1's
       headroom was not the limit. Because M1 then carries CF times the
       slope, the sink loop crosses over near S / (n Vt), where the sink's
       own pole also lies, and it rings. A series resistor at M1's source
       (50 and 100 kohm) was tried first and gave 14 and 16%, since the
       level shift then grows with M1's ramp current.
     - Dropped. The next attempts damp the sink loop on the ramp instead.
   * - ctia_buffer
     - Attempt 9. A 40/2 input device (follower gain 0.990) with a short
       sink, a nulling resistor on CF and a larger GP capacitor gave a
       share within 1.1% in the stand-alone run, but in the channel the
       80 um2 gate loaded VINT: slope_3u read 6.98% at ss_cold with VINT
       itself 3.36% off, and OUT reset 16 mV below VDD at ss_cold.
     - Input device back to 20/1.
   * - ctia_buffer
     - Attempt 10. With 20/1 at the input, a 16/0.25 sink and CF of 6 um
       behind 200 kohm, slope_3u was 0.44, 0.78 and 3.44% at ff_hot, tt
       and ss_cold in the channel (core extracted), but a 5 mV step on a
       steady ramp overshot by 25 to 32% (38 to 43 deg as a second-order
       equivalent), so the sink loop was still underdamped in the ramp's
       own operating point.
     - Kept the sink, and moved the Miller zero: CF 10 um (0.21 pF) behind
       67 kohm gave 64 to 72 deg on the ramp. The larger CF slowed the
       0.8 V reset step, since OUT's rise pushes charge back into GN
       through CF, and reset_settle read 1.64 to 1.88 us in the channel
       against its 2 us. With 56 kohm and the GP network at 13.5 um and
       6 x 120 um the stand-alone buffer has 64 to 73 deg on the ramp and
       60 to 64 deg at rest, and the channel gives slope_3u of 2.01, 0.53
       and 2.62% at ff_hot, tt and ss_cold, a buffer share of 1.45, 0.53
       and 0.15%, and reset_settle of 1.53 to 1.73 us (slope and settle
       benches, core extracted).
   * - ctia_amp
     - With EN low and the supplies on, the channel drew 33.3 uA from VDD
       at tt and 36.4 uA at ff_hot 150 to 200 us after power-up (71 uA
       at ff_hot in the first microseconds), nearly all of it in the
       amplifier (standby_blocks bench). EN only removed IBAMP, so the
       tail and the bias mirrors stopped, while PG and NG floated and M16
       and M17 conducted together, with VINT at 0.7 to 0.8 V at tt and
       drifting to VSS at ff_hot. The PMOS loop, the NMOS loop and the
       adaptive tail had no switch of their own.
     - An EN pin and a local inverter. PMOS pull-ups put PG, XM, PB1 and
       PB2 at VDD and NMOS pull-downs put NG, NB2, VCN and BOOST at VSS,
       so both output devices and every self-biased loop are off, and an
       lvt PMOS parks OUT at INP (VREF). The amplifier draws 0.03 nA at tt
       and 10.8 nA at ff_hot, most of it the off leakage of the lvt
       output PMOS.
   * - ctia_bank
     - With the amplifier switched off, the bank drew 385 nA at ff_hot
       with RST low, with EN low and while integrating alike
       (standby_blocks and power_blocks benches). Each
       logic gate leaks about 35 nA through its off pfet_01v8 at
       L = 0.15 um, the shortest length of the kit, while the same device
       at 0.2 um leaks 0.16 nA and at 0.25 um a few pA (ff, 85 C, 1.95 V).
     - Every logic PMOS of the bank at L = 0.2 um with its width kept. The
       bank draws 1.8 nA at ff_hot. The slower switch drive moves the
       50 fF start-level step at ss_cold from 21.6 to 24.2 mV and at
       ff_hot to -21.4 mV (pedestal bench, nominal, no mismatch samples),
       so the drivers of the reset switch may need their width raised by
       the length ratio. The RST inverter of the amplifier (M19) keeps
       0.15 um, see below.
   * - ctia_amp (layout)
     - The first drawing of the standby switches lowered pm_integrate at
       tt from 52.1 to 51.0 deg (stability bench, extracted). The park
       switch's INP track ran the length of the input channel beside D1
       (4.3 fF from D1 to INP), and the NG and BOOST pull-downs brought
       new tracks into the input channel (7.6 and 7.5 fF more on NG and
       BOOST).
     - INP is joined by its own metal 4 column from the middle of the
       pair's INP track, and the NG and BOOST pull-downs sit in the
       cascode row on the existing tracks. D1 and D2 gain 1.0 and 1.1 fF,
       NG 3.1 fF and BOOST 2.6 fF, and pm_integrate is 51.4 deg at tt.
   * - ctia_amp
     - M19, the PMOS of the amplifier's RST inverter, leaks 35 nA at
       ff_hot while RSTS is high. At L = 0.25 um it slowed the rise of
       RSTB, so the reset compensation left later at the release, and
       the 3 uA slope error at VINT read 2.80% against 2.39% with 0.15 um
       at tt (slope bench, schematic).
     - M19 stays at 0.15 um. Its leakage flows in standby only while RST
       is held high, and the standby bench run with RST high throughout
       reads 56.1 nA at ff_hot against 13.3 nA with RST low.
   * - stability bench
     - In the first whole run with the second buffer and the amplifier's
       power-down, pm_integrate read 22.8 deg at ss_cold with a crossover
       of 12.3 MHz. Newton's method failed on the integrating state, and
       ngspice's transient fallback ended with the limiter's servo off
       (VGL 0.30 V), the dark anode at 8.3 V and the buffer at VDD, a state
       the channel never has.
     - The stability bench raises gmin to 1e-12 S for itself, and Newton's
       method then finds the integrating state (VINT 1.093 V, OUT 1.655 V):
       50.8 deg at ss_cold. The reset and release states at ss_cold still
       fall back and stay listed (operating_point).
   * - ctia_bank, supply rejection
     - 20 mV of 100 kHz on VDD reached VINT at 15 dB; with ripple on one
       block at a time the bank gave -16.4 dB of it (about 7.6 fF from
       VDD into IN on 50 fF): IN's PMOS halves M85 and M92 sat in the VDD
       well, M85's gate was ZTVB, which is at VDD while integrating, and
       the trim plate was on ZTVB (psrr and psrr_blocks benches, tt).
     - M85 and M92 in a well of their own on the switch midpoint MID,
       which sits at VREF while integrating; M85's gate on DZ, an inverter
       run from VDDS, VDD sampled by M96 onto a 0.21 pF MIM capacitor
       while RSTS is high; ZTVB's track moved 15 tracks from IN. The
       bank's share is under -60 dB; IN to VDD in the extraction is
       0.011 fF.
   * - ctia_bank, reset switch
     - A first cut dropped the IN-side PMOS altogether (NMOS M84 alone,
       with an NMOS dummy): at ss_cold and 1.7 V the NMOS has 0.6 V of
       gate drive at 1.1 V and barely conducts, so VINT drifted to
       1.18 V in reset and the release put 0.5 V on it.
     - M85 kept, off the VDD well and with a clean gate (above).
   * - ctia_bank, start-level trim
     - With the new devices the first sizes left the 50 fF step at +99,
       +101 and +114 mV (tt, ss_cold, ff_hot, drawn), and a 2 um MIM
       trim capacitor (the kit's smallest, 9 fF) from DZ took it to -224
       mV and failed DRC.
     - Sensitivities were taken on the drawn bank at five corners (tt,
       ss_cold, ff_hot, ff at 85 C and 1.7 V, ss at -40 C and 1.7 V with
       low passives) for M92's width, M93's length and the DZ plate's
       length, and the three were chosen against the worst of the five:
       M92 4.3/0.35, M93 1/0.15, plate 18 x 3 um on metal 4 (7.8 fF from
       IN to DZ with its wiring). Nominal steps -2.7 to 19.4 mV at the
       five corners. After M93 went to 0.42 um (leakage), the keeper came
       in and the amplifier went back to Miller compensation, the plate is
       17.5 um (7.1 fF): -2.7, 13.4, 2.3, -14.2 and 23.7 mV.
   * - ctia_amp, supply rejection, attempt 1
     - The amplifier's share, -19.5 dB at VINT, is its input-referred
       ripple of -46 dB (flat from 1 kHz to 100 kHz) times the noise gain
       of 21 on 50 fF. PG must follow VDD for the output PMOS, and C1 to
       OUT and C3 to NG hold it, so the pair supplies that current. With
       C3 removed (AC about the integrating point, schematic amplifier)
       VINT reads -20.6 dB.
     - None kept: C3 is not the path.
   * - ctia_amp, supply rejection, attempt 2
     - C1 from OUT into the cascode's source D2 (cascode compensation),
       R1 removed, drawn and extracted: the row reads 38.0 dB at tt
       (psrr bench), but pm_integrate falls to 44.9, 13.1 and 43.2 deg at
       tt, ss_cold and ff_hot (stability bench): D2's pole with C1's plate
       on it sits inside the loop, lowest at ss_cold.
     - Not kept as drawn (attempt 4 below).
   * - ctia_amp, supply rejection, attempt 3
     - C1 with R1 in series into D2 (schematic amplifier, drawn core
       otherwise): 42.2 dB at tt (psrr bench) but pm_integrate 8.3 deg at
       ff_hot.
     - Not kept.
   * - ctia_amp, supply rejection, attempt 4
     - Attempt 2's margin at ss_cold came from the compensation's own
       crossover: with 150 fF into D2 the loop crossed near 11 MHz, where
       D2's and the output's poles sit together (-151 deg at 10 MHz).
       C1 at 12 um (300 fF) into D2, R1 removed, drawn (spine columns 4 um
       further right to clear C1's stubs) and extracted: pm_integrate 73.1,
       48.0 and 69.8 deg at tt, ss_cold and ff_hot (stability bench,
       signoff sim), and the amplifier's share of VDD's ripple at VINT
       -39.9 dB at tt (AC about the integrating point); the row read 34.9
       dB at tt and 26.6 dB at ss_cold (CI run on 399d9b7). But 300 fF
       halves the slew rate that the tail gives: on the 3 uA ramp VINT's own
       error rose to 5.76% at ss_cold (0.6% before) and slope_buffer, which
       is OUT's error less VINT's, read 4.63% against 2%.
     - Not kept: the amplifier is Miller-compensated as before. A cascode
       compensation needs the tail's slew current raised with it.
   * - ctia_limiter, servo in reset
     - The servo bench reads 38.5 deg at ff_hot in reset: the pull-up
       boost raises the servo's tail, a copy of the pull-up, so the loop
       crosses near the replica's source pole (20 nA at REPS). The
       schematic reads 71 deg: the drawn REPS had 28 fF of wiring against
       the schematic's 2 fF estimate (with 28 fF on the schematic, 37 deg).
     - REPS's tracks shortened and moved off VDD (24 fF; 41.1 deg). A hold
       capacitor of 21 um (0.9 pF) gave 60 deg but slowed the quench to
       6.46 us at ff_hot against 5 us (CI run on 399d9b7), so it went back
       to 15 um, and RZ, 70 kohm of res_high_po in series with it, puts a
       zero near the replica's source pole (54.5 deg for 60 kohm on the
       schematic with 24 fF at REPS, quench 4.35 us at ff_hot).
   * - ctia_bank, sampled supply
     - VDDS, VDD sampled onto C11 while RSTS is high, has no DC path while
       integrating, so every bench that starts from an operating point set
       it by ngspice's gmin: at ss_cold VDDS sat near 2/3 of VDD, M85 half
       conducted, and the noise bench read 65679 e; the bank's coupling
       bench read -1.75 fF (CI run on ddcafdb).
     - M98, an hvt PMOS at L = 1 um diode-connected from VDD, holds VDDS
       within a subthreshold Vsg of VDD and gives it its operating point
       (noise at ss_cold 969 e again); M96 is hvt at L = 0.5 um, so that
       neither carries much of VDD's ripple into VDDS.
   * - bank_coupling bench
     - The bench took the unit as an eighth of IN's capacitance to VREF with
       the units deselected; IN's PMOS halves now sit in the switch
       midpoint's well, which is at VREF too, so the unit read 14 fF high
       and the coupling -1.75 fF.
     - The unit is now an eighth of the difference between the 450 fF and
       the 50 fF ranges, both driven from VINT (0.26 fF at worst; the
       planted C1 strap is still caught).
   * - function and inl benches
     - With the redrawn bank the trapezoidal method at these benches' 20 ns
       and 0.5 us steps moved VINT after the release by -90 mV (function,
       tt) and -14 mV on 450 fF (inl, ss_cold), so both benches stopped on
       their own checks; at 1 ns the release settles within 0.1 us.
     - Both benches and the model's channel runs integrate with gear, as the
       pedestal bench does (function_tt 2.56% at tt after the change).
   * - ctia_bank, leakage at IN
     - The NMOS dummy M93 at 1/0.15 um, on while integrating, let IN leak
       4.09 pA at 85 C (bank_block bench) against the plan's 2 pA.
     - M93 at 0.42/0.15 um and the DZ plate 1 um longer (19 um).
   * - stability bench, integrating state at ss_cold
     - With the redrawn bank, Newton's method, gmin stepping and source
       stepping all failed on the stability bench at ss_cold, in every
       state, and ngspice's 10 us transient fallback from zero ended out of
       the loop's linear range (OUT at VDD, VGL at 1.56 V, VDDS at 0.86 V,
       the anode at 4.1 V), where pm_integrate read 24.9 deg. IN,
       VINT, VDDS and the switch's MID well are held only by subthreshold
       and junction currents there.
     - Every analysis of the bench now takes its operating point from a
       0.5 ms transient (optran) that starts from the state after a reset:
       IN, VINT and the anode at VREF, VDDS, DZ and ZTVB at VDD, the
       cathode at VHV. 100 Mohm instead of 1 Gohm across the bank settles
       VINT within 45 us. pm_integrate at ss_cold is 51.0 deg (51.0 with a
       1 ms transient), tt and ff_hot keep 51.5 and 49.8 deg.
   * - ctia_bias, layout
     - The IBLIM track had a single stub and stayed under metal 3's
       minimum area (0.16 against 0.24 um2), so DRC failed.
     - EN and the three mirror outputs run out to the left edge on their
       tracks, and their pins sit there.
   * - ctia_buffer, layout
     - At L = 0.25 um the generator staggers the gate contacts of a
       two-finger device, and the second contact landed on the gate bar
       over the middle strip: LVS found OUT shorted to GN and GP.
     - MN and MP are drawn as two single fingers each, which netgen merges.
   * - ctia_buffer, floorplan
     - The first floorplan put the capacitors at the bottom and every metal
       4 column at the far right, which gave GN 33 fF and GP 26 fF of
       wiring and pm_buffer_ramp 59.1 deg at ss_cold on the block bench
       (67.75 on the schematic).
     - The capacitor channel is shared with the sink row and GN and GP have
       short columns inside the rows: GN 18.5 fF, GP 13.4 fF, 60.43 deg at
       the same cell size.
   * - ctia_channel, layout
     - A point label's centre can sit 2.5 nm off the 5 nm grid, and via
       squares placed on it shrank below the cut size when their edges
       were rounded, so Magic kept the contacts but wrote no cuts and LVS
       found the bank's nets open. Metal 2 to metal 4 stacks with 0.4 um
       pads also broke metal 3's minimum area.
     - The channel script snaps label centres to the grid, and pads the
       middle layers of a stack to 0.5 um.
   * - ctia_buffer, reset settling
     - With the bias and the buffer drawn, reset_settle read 2.15 us at
       ss_cold against 2 us (1.90 us with the buffer from its schematic,
       1.92 us with the bias from its). VINT settles within 0.75 us; OUT
       rises on the buffer's source side, whose gate GP starts 156 mV above
       its reset level and must drag CC (0.38 pF) through RZ. Three changes
       did not help: the bias resistor shortened to cancel the heads of its
       16 segments (2.11 us), IBBUF 25% higher (2.52 us, GP then starts 201
       mV high), and RZ a third shorter (2.15 us); MP at 8 um in place of
       6 um read 2.16 us.
     - CC at 10 um (0.21 pF): 1.77 us at ss_cold on the settle bench. The
       block's margin into 2 pF falls from 59.8 to 54.6 deg at ff_hot and
       pm_buffer_ramp keeps 60.4 deg.
   * - psrr bench
     - With the bias and the buffer drawn, the trapezoidal method at the
       bench's 10 ns step rang on the release edge and moved the start
       level of the run with ripple by up to 80 mV against the run
       without, so VINT left its range inside the window at ff_hot and the
       bench stopped on its own check.
     - The bench integrates with gear (19.3 dB at tt, 19.5 before).
   * - startup bench
     - The drawn bias's EN track runs beside its output tracks, and the EN
       edge kicked IBAMP's current past 90% of its final value for a
       moment. The measure took the absolute current and read that kick as
       the start-up (0.0002 us).
     - The measure reads the signed current and the time from which it
       stays above 90% (3.59 us at ss_cold; the schematic runs read as
       before).
   * - planted faults, channel
     - The bias-mirror and buffer-body faults patched only the schematics,
       so once the bias and the buffer were simulated extracted neither
       was caught.
     - Each patch now changes the schematic and the layout together (LVS
       still matches), and both are caught again.
   * - model bench
     - The model read the channel netlist's lines itself and stopped on
       the new include of the loads file.
     - It follows includes beside the netlist (test with a missing one).
   * - ctia_limiter, quench before a reset
     - The clamp input pulled VGL down with some 20 nA against the hold
       capacitor, so VGL fell only from 2.30 to about 2.2 V in 10 us, the
       limiter kept passing the avalanche's tail into IN, and the anode
       stopped 6.92 to 6.96 V below the cathode, where the detector model
       keeps its avalanche armed. A reset that came before the avalanche
       had died tied IN to the saturated VINT and restored the bias. An
       avalanche 0.6 or 1.0 us before a 3 or 2 us reset ran 5.9 to 20.6 us
       at the three corners, and 10.8 us at ff, 1.7 V, 85 C.
     - A quench trip: MTA shares the clamp's tail, an lvt mirror drives
       TRIP against a 40 nA sink, and MTQ pulls VGL and its hold capacitor
       to VSS through the cascode MTQC once IN passes VREF + 0.15 V. The
       limiter is then off and the anode rises at the avalanche's own
       current. In reset the boost needs about 1 us to lift VGL from VSS,
       which keeps the detector off while a quench that the reset
       interrupted ends.
   * - ctia_limiter, trip released at the reset edge
     - A first trip pulled VGL through a diode-connected cascode, so VGL
       stopped at 0.6 to 0.7 V, and a switch on RST's inverse cut it at the
       reset edge. With IN tied to the saturated VINT the limiter was on
       again at once, and an avalanche 0.45 to 0.55 us before a 3 us reset
       was re-biased with its branch still armed at a few percent: 8.5 us
       and over 15 us at tt (probe decks on the extracted cells with the
       trip added, outside the project).
     - The cascode's gate is on VDD, so VGL goes to VSS, and the trip is not
       gated by RST: TRIP decays for a few hundred ns after the edge and
       the hold capacitor is discharged too.
   * - ctia_limiter, trip at ss_cold
     - Drawn with a standard-threshold PMOS mirror of gain 2 and a 20 nA
       sink, the trip left MTA 0.1 V of drain-source voltage at ss_cold
       and put only about 10 nA into TRIP, which took 0.5 us to turn MTQ
       on. A trigger 0.6 us before a 3 us reset read 6.82 us there.
     - lvt mirror of gain 4 against a 40 nA sink (0.56 us for the lone
       avalanche at ss_cold, on the extracted cells).
   * - ctia_limiter, reset boost
     - With VGL at VSS after a saturation, the boost (MBP2 at L = 8) lifted
       VGL to only 1.9 V in a 2 us reset at ss_cold, so the limiter
       discharged the anode during the next frame, and
       frame_after_saturation read 1358%.
     - MBP2 at L = 4 doubled the boost and recovered VGL, but took the
       servo's margin in reset to 44.2 deg at ff_hot (row pm_servo). At
       L = 5 the boost is about 1.6 times the old one: pm_servo reads
       47.8 deg at ff_hot and frame_after_saturation 0.027% at ss_cold
       (servo and saturation benches on the extracted cells).
   * - ctia_limiter, trip cleared at the reset edge
     - A try that pulled the hold capacitor's node directly and cleared
       TRIP with RST, so that VGL's recovery would start at the edge, cut
       trips that were under way (probe decks, outside the project): an avalanche 0.50 to
       0.54 us before a 3 us reset at ss_cold was re-biased half quenched
       and read 5.0 to 5.6 us.
     - Not kept. TRIP decays on its 40 nA sink after the edge, and the
       stronger boost makes up the time.
   * - ctia_amp, 3 uA slope at ff, -40 C, 1.7 V
     - On the flat extraction of the drawn channel the 3 uA slope read
       5.96% at OUT against 5% (row slope_3u_drawn). When the reset switch
       opens IN rises by about 55 mV while the amplifier takes up the
       Miller current, and it was still falling back by 12 mV while the
       central 0.5 V passed, 39 to 100 ns after the release: the
       integrating loop had 43.6 deg there (stability bench at that case),
       with M16's gate, 7.5/2 um, loading PG.
     - M16 at L = 1 (9 fingers of 0.42 um) and R1 at 138 kohm give the
       loop 50 to 59 deg at the sign-off corners. At L = 1 alone the DC
       gain at ff_hot fell to 74.65 dB against the 75 dB of the block row,
       so M17 is drawn with 0.6 um fingers (7.2/0.5): the gain reads 76.1
       dB at ff_hot, and the channel draws the same supply current at tt.
       The row reads 3.01% (signoff run of the channel on 3a5e715).
   * - ctia_amp, attempts on the 3 uA slope
     - A larger Miller capacitor damps IN at ff, -40 C (3.99% at 1.25
       times C1, 2.07% at 1.5 times) but the amplifier then slews at
       ss_cold: -4.75% and -7.98% there. The adaptive tail at L = 1 raised
       the tail at rest by 2.4 uA and cut the margin to 42.6 deg. The
       mirror at L = 3, to win back gain, put the slope at 8.26%. M17 at
       L = 0.6 gave only 75.03 dB. A smaller C1 with a larger R1 put
       pm_integrate at 42.3 to 44.3 deg at ss_cold (probe decks on the
       flat extraction of the drawn channel and on the extracted cells,
       outside the project).
     - Not kept.
   * - ctia_limiter, REPS beside X1
     - With the amplifier mended, slope_buffer read 2.01% at ff_hot
       against 2% (signoff run on the five extracted cells). The REPS
       track and column ran beside X1 of the reset boost (5.5 fF): X1's
       edge at the release kicked REPS up by 18 mV, the servo pulled VGL
       75 mV down within 50 ns, and DET rose by 7 mV across the window,
       so VINT ran 1.5% slow while OUT did not.
     - A VDD track and column between REPS and X1 (0.6 fF left).
       slope_buffer reads 1.88% at ff_hot with R1 at 138 kohm (sign-off
       run on 3a5e715).
   * - ctia_bank, start-level step without the VGL kick
     - The kick of VGL at each release had also put charge on IN through
       MLIM, and the DZ trim plate had been set with it: without it the
       step on 50 fF read 33.1 mV at ss_cold (sample 9) against 30 mV.
     - The DZ plate from 17.5 to 18.7 um: -20.2 to 25.9 mV over the thirty
       samples (sign-off run on 3a5e715).
