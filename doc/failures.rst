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
