.. ===========================================================================
.. crossings.rst           block benches at the crossings of the ranges
.. ===========================================================================

Crossings
=========

1. Cases
--------

The sign-off corners pair slow transistors with cold, low supply and high
passives, and fast transistors with hot, high supply and low passives. The
cases below cross those pairings once, outside CI, with each block's
shortest bench. They are the corners of ``crossings/ctia_crossings.toml``,
where the three drawn cells are simulated extracted and the bias and the
buffer from their schematics. The channel's stability bench runs there
too.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 16 12

   * - Case
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors
     - VHV
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - 9 V
   * - ss_cold_hv
     - ss
     - 1.95 V
     - -40 C
     - high
     - 9 V
   * - ff_hot_lv
     - ff
     - 1.7 V
     - 85 C
     - low
     - 9 V
   * - ss_hot_hv
     - ss
     - 1.95 V
     - 85 C
     - typical
     - 9 V
   * - ss_rc_low
     - ss
     - 1.7 V
     - -40 C
     - low
     - 9 V
   * - ff_rc_high
     - ff
     - 1.95 V
     - 85 C
     - high
     - 9 V
   * - ss_cold_vhv33
     - ss
     - 1.7 V
     - -40 C
     - high
     - 3.3 V
   * - ff_hot_vhv33
     - ff
     - 1.95 V
     - 85 C
     - low
     - 3.3 V

Every case was run by ``make crossings`` on 2026-12-24 on the design of
commit b745b58 (the stability bench with its transient operating points), which
calls ``signoff sim crossings/ctia_crossings.toml BENCH --corner`` with all
eight cases for each of the benches bias_block, limiter_block, amp_block,
bank_block, buffer_block, limiter_capacity, startup, pedestal and
stability. The startup and pedestal benches ramp every supply up from zero,
so the two VHV cases also show the limiter servo lifting VGL from a cold
start.

2. Figures
----------

The table below gives the figures that carry a budget, for each case in the
order of the first table.

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Figure
     - Budget
     - tt, ss_cold_hv, ff_hot_lv, ss_hot_hv, ss_rc_low, ff_rc_high,
       ss_cold_vhv33, ff_hot_vhv33
   * - bias start-up after EN (bias_block)
     - 10 us
     - 1.13, 1.51, 0.90, 0.63, 2.56, 0.13, 2.35, 0.61 us
   * - amplifier bias IBAMP (bias_block)
     - about 200 nA
     - 195, 164, 237, 239, 217, 180, 159, 243 nA
   * - limiter capacity at IN = VREF (limiter_capacity)
     - 20 uA
     - 48.7, 53.1, 46.2, 27.1, 52.3, 46.9, 49.4, 44.7 uA
   * - limiter peak current (limiter_block, ilim_max_ua)
     - 20 uA
     - 34.9, 37.9, 33.0, **19.3**, 37.1, 33.6, 34.3, 31.9 uA
   * - VHV current (limiter_capacity)
     - 50 nA
     - 33.4, 29.3, 44.8, 36.9, 28.2, 45.5, 25.3, 28.2 nA
   * - VGL at IN = VREF (limiter_capacity)
     - below VHV - 0.4 V
     - 2.31, 2.43, 2.20, 2.28, 2.43, 2.20, 2.42, 2.19 V
   * - leakage into IN (limiter_block)
     - 2 pA
     - 0.005, 0.016, 0.96, 0.96, 0.015, 0.96, 0.009, 0.96 pA
   * - clamp level of IN (limiter_block, vin_clamp_v)
     - 1.45 V
     - **1.459**, 1.397, **1.509**, **1.471**, 1.388, **1.521**, 1.112,
       1.112 V
   * - amplifier DC gain, least over OUT 0.3 to 1.1 V (amp_block)
     - 75 dB
     - 81.4, 82.4, 75.6, 81.0, 82.9, 75.9, 82.9, 75.9 dB
   * - amplifier margin, integrating stand-in (amp_block, pm_deg)
     - 45 deg
     - 55.5, 59.2, 47.9, 61.3, **43.2**, 58.0, 51.2, 49.9 deg
   * - channel integrating margin, 450 fF (stability, pm_integrate)
     - 45 deg
     - 51.5, 56.8, 47.5, 56.8, **40.4**, 52.8, 51.2, 49.9 deg
   * - channel reset margin, worst of four ranges (stability)
     - 45 deg
     - 71.5, 81.1, 63.3, 78.0, 56.6, 77.4, 74.6, 66.8 deg
   * - channel release margin, worst of four ranges (stability)
     - 45 deg
     - 65.0, 73.9, 57.6, 71.6, 50.7, 70.6, 67.0, 61.3 deg
   * - buffer margin into 2 pF, from overshoot (stability)
     - 45 deg
     - 61.8, 64.1, 60.0, 63.1, 61.6, 63.0, 63.7, 60.3 deg
   * - reset switch, both gates (bank_block)
     - 17 kohm
     - 3.92, 3.87, 3.63, 3.33, 4.91, 1.88, 4.91, 1.88 kohm
   * - charge into IN at the release (bank_block)
     - none set
     - 1.87, 0.82, 1.93, 1.81, 2.17, 1.13, 2.03, 1.10 fC
   * - release delay (bank_block)
     - longer than the loop's settling
     - 345, 304, 352, 415, 335, 362, 408, 296 ns
   * - leakage from IN, VINT at 0.4 V (bank_block)
     - 2 pA at IN
     - 0.011, 0.003, **3.24**, **3.24**, 0.003, **3.24**, 0.003, **3.24** pA
   * - buffer gain, least over VINT 0.35 to 1.05 V (buffer_block)
     - 0.99
     - **0.974**, **0.975**, **0.965**, **0.976**, **0.975**, **0.964**,
       **0.975**, **0.964**
   * - buffer settling after 0.8 V (buffer_block)
     - 2 us with the channel
     - 1.59, 1.50, 1.54, 1.67, 1.15, **2.05**, 1.27, 1.58 us
   * - bias start-up, channel powered from zero (startup)
     - 10 us
     - 1.14, 1.51, 0.90, 0.63, 2.56, 0.12, 2.36, 0.60 us
   * - VGL with VDD at 0 and VHV up (startup)
     - held at VSS
     - 0.16, 0.14, 0.16, 0.15, 0.18, 0.13, 0.02, 0.03 V
   * - start-level step on 50 fF, nominal, worst of four ranges (pedestal)
     - 30 mV
     - 6.0, 15.5, 14.2, 6.7, 23.7, 4.2, 13.7, 3.9 mV

Figures in bold miss their budget. Note that the amp_block bench's reset
stand-ins (a 17 or 4 kohm resistor in place of the bank) are not listed,
since the channel's own reset state is judged by the stability bench.

3. Findings
-----------

The blocks keep working at every case. The misses are listed in
``signoff/pending``:

- The channel's integrating margin on 450 fF is 40.4 deg at slow
  transistors, -40 C, 1.7 V and low passives, against 45 deg, and 47.5 deg
  or more at every other case. The low MIM corner shrinks the bank and the
  Miller capacitor together and the low resistor corner moves the nulling
  zero up, so the crossover rises while the output pole stays slow. The
  amplifier's own stand-in reads 43.2 deg there. No fix is made yet.
- The limiter's peak current in its block bench falls to 19.3 uA at slow
  transistors, 85 C and 1.95 V, against 20 uA. The row on the drawn limiter
  alone (capacity at IN = VREF with DET at 3 V) holds 27.1 uA there.
- The clamp holds IN at 1.46 to 1.52 V at the typical, fast or hot cases,
  above the 1.45 V budget of the plan and below the specification's
  1.95 V. It is 1.51 V at the ff_hot sign-off corner too, where clamp_vin
  is met.
- The buffer gain misses its 0.99 budget at every case, as at the sign-off
  corners. Its block bench settles from a 0.8 V step in 2.05 us at fast
  transistors with high passives, against the 2 us that the channel's
  reset_settle row allows; the channel's settle bench was not run there.
- The bank leaks 3.24 pA from IN at 85 C against the plan's 2 pA.
- The start-level step on 50 fF reads 23.7 mV at worst over the eight
  cases (slow transistors, low passives) with the trim that tracks the
  switch's charge. The old fixed metal trim gave -43.6 mV at fast
  transistors, 85 C and 1.7 V, and 32.9 mV at slow transistors with low
  passives (make crossings of 2026-12-23).
- At VHV = 3.3 V the servo lifts VGL to 2.19 to 2.42 V from a cold start
  and the channel ramps normally. The detector's bias is then below its
  7 V breakdown, so the limiter bench's clamp and quench cases read the
  idle levels only.
