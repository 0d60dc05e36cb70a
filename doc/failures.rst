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
