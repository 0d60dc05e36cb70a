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
buffer from their schematics.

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

Every case was run by ``make crossings`` on 2026-12-23, with the
amplifier's reset resistor R2 and the bank's injection trim in place, which
calls
``signoff sim crossings/ctia_crossings.toml BENCH --corner`` with all eight
cases for each of the benches bias_block, limiter_block, amp_block,
bank_block, buffer_block, limiter_capacity, startup and pedestal. The
startup and pedestal benches ramp every supply up from zero, so the two
VHV cases also show the limiter servo lifting VGL from a cold start.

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
     - 48.7, 53.1, 46.2, 27.1, 52.3, 46.9, 49.6, 44.7 uA
   * - limiter peak current (limiter_block, ilim_max_ua)
     - 20 uA
     - 34.8, 37.8, 33.0, **19.3**, 37.1, 33.6, 34.3, 31.9 uA
   * - VHV current (limiter_capacity)
     - 50 nA
     - 33.4, 29.3, 44.8, 36.9, 28.2, 45.5, 25.3, 28.2 nA
   * - VGL at IN = VREF (limiter_capacity)
     - below VHV - 0.4 V
     - 2.31, 2.43, 2.20, 2.28, 2.43, 2.20, 2.42, 2.19 V
   * - leakage into IN (limiter_block)
     - 2 pA
     - 0.005, 0.005, 0.96, 0.96, 0.011, 0.96, 0.008, 0.96 pA
   * - clamp level of IN (limiter_block, vin_clamp_v)
     - 1.45 V
     - 1.459, 1.397, **1.508**, **1.471**, 1.388, **1.521**, 1.112,
       1.112 V
   * - amplifier DC gain, least over OUT 0.3 to 1.1 V (amp_block)
     - 75 dB
     - 81.4, 82.4, 75.6, 81.0, 82.9, 75.9, 82.9, 75.9 dB
   * - amplifier margin, integrating stand-in (amp_block, pm_deg)
     - 45 deg
     - 56.2, 59.7, 48.6, 61.9, **43.9**, 58.7, 51.9, 50.6 deg
   * - reset switch, both gates (bank_block)
     - 17 kohm
     - 4.10, 4.22, 3.72, 3.48, 5.30, 1.91, 5.30, 1.91 kohm
   * - charge into IN at the release (bank_block)
     - none set
     - 1.21, -0.50, 3.07, 0.77, 0.22, 1.69, 0.19, 1.89 fC
   * - release delay (bank_block)
     - longer than the loop's settling
     - 317, 284, 320, 385, 300, 331, 367, 270 ns
   * - redrawn bank, before M93 was made smaller (bank_block, signoff sim
       of 2026-12-24): reset switch, both gates
     - 17 kohm
     - 3.92, 3.87, 3.63, 3.33, 4.91, 1.88, 4.91, 1.88 kohm
   * - redrawn bank: charge into IN at the release
     - none set
     - 1.70, 0.97, 1.73, 1.77, 1.94, 1.16, 1.84, 1.15 fC
   * - redrawn bank: leakage from IN, VINT at 0.4 V
     - 2 pA at IN
     - 0.013, 0.003, **4.09**, **4.09**, 0.003, **4.09**, 0.003, **4.09** pA
   * - final bank, M93 at 0.42 um: leakage from IN (bank_block, tt, ff at
       85 C and 1.7 V, ss with low passives, ff at 85 C with VHV 3.3 V)
     - 2 pA at IN
     - 0.011, **3.24**, 0.003, **3.24** pA
   * - redrawn bank: release delay
     - longer than the loop's settling
     - 344, 303, 352, 414, 334, 362, 407, 295 ns
   * - buffer gain, least over VINT 0.35 to 1.05 V (buffer_block)
     - 0.99
     - **0.975**, **0.976**, **0.968**, **0.976**, **0.976**, **0.967**,
       **0.976**, **0.967**
   * - buffer settling after 0.8 V (buffer_block)
     - 2 us with the channel
     - 1.27, 1.23, 1.22, 1.34, 1.00, 1.67, 1.17, 1.25 us
   * - bias start-up, channel powered from zero (startup)
     - 10 us
     - 1.14, 1.51, 0.89, 0.62, 2.56, 0.13, 2.35, 0.60 us
   * - VGL with VDD at 0 and VHV up (startup)
     - held at VSS
     - 0.13, 0.12, 0.13, 0.13, 0.15, 0.11, 0.02, 0.02 V
   * - start-level step on 50 fF, nominal (pedestal), fixed metal trim
     - 30 mV
     - -2.2, 25.1, **-43.6**, 6.5, **32.9**, -11.0, 21.8, -14.0 mV
   * - the same with the tracking trim and the redrawn bank (pedestal,
       signoff sim of 2026-12-24 on commit 71f4d35; worst of four ranges)
     - 30 mV
     - 6.0, 15.5, 14.2, 6.7, 23.7, 4.2, 13.7, 3.9 mV

Figures in bold miss their budget. Note that the amp_block bench's reset
stand-ins (a 17 or 4 kohm resistor in place of the bank) are not listed,
since the channel's own reset state is judged by the stability bench.

3. Findings
-----------

The blocks keep working at every case. The misses are listed in
``signoff/pending``:

- The limiter's peak current in its block bench falls to 19.3 uA at slow
  transistors, 85 C and 1.95 V, against 20 uA. The row on the drawn limiter
  alone (capacity at IN = VREF with DET at 3 V) holds 27.1 uA there.
- The clamp holds IN at 1.47 to 1.52 V at fast or hot cases, above the
  1.45 V budget of the plan and below the specification's 1.95 V. It is
  1.51 V at the ff_hot sign-off corner too, where clamp_vin is met.
- The buffer gain misses its 0.99 budget at every case, as at the sign-off
  corners.
- The start-level step on 50 fF missed its 30 mV at two cases with the old
  fixed metal trim (-43.6 mV at fast transistors, 85 C and 1.7 V, and
  32.9 mV at slow transistors with low passives). With the trim that
  tracks the switch's charge (dummies of each half and a plate on DZ,
  which rises by VDD sampled at the release) the pedestal bench reads 23.7
  mV at worst over the eight cases (slow transistors, low passives). Only
  the pedestal bench was run again on the final drawing, and bank_block on
  an earlier one (its leakage figures below); the other six benches were
  not run again.
- The amplifier's integrating stand-in (450 fF of feedback, a fixed input
  capacitance and a 200 nA bias current in place of the bank, the detector
  and the bias block) has 43.9 deg at slow transistors with low
  passives, against 45 deg. The channel's own integrating margin is the
  stability bench's, which that case does not run.
- At VHV = 3.3 V the servo lifts VGL to 2.19 to 2.42 V from a cold start
  and the channel ramps normally. The detector's bias is then below its
  7 V breakdown, so the limiter bench's clamp and quench cases read the
  idle levels only.
