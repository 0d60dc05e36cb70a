.. ===========================================================================
.. datasheet.rst           gomflamectia CTIA readout channel datasheet
.. ===========================================================================

gomflamectia CTIA readout channel
=================================

1. Description
--------------

gomflamectia is a capacitive transimpedance amplifier (CTIA) readout channel
in SKY130 for a solar-blind UV photodiode or avalanche photodiode in a
burner-safety chip. It integrates the detector current on one of four
feedback capacitances (50, 150, 350 and 450 fF) and drives a 2 pF ADC load,
on 11.4 uW from 1.8 V. It runs from 1.7 to 1.95 V over -40 to 85 C with the
detector biased at up to 9 V.

The detector anode drives a drain-extended NMOS limiter in common gate,
whose source is the integrator's summing node IN. The limiter's gate sits
above VDD, held by a replica servo powered from the detector-bias pin VHV,
so the limiter carries the same current at every corner. The integrator
output VINT resets to VREF (1.1 V) and ramps down by up to 0.8 V. When it
saturates, IN rises, and once IN passes VREF plus 0.15 V a quench trip
pulls the limiter's gate to VSS. The limiter is then off and the detector
current charges the anode upwards, so an avalanche dies once the reverse
bias falls below breakdown. The approach follows the
high-voltage limiter of "A Hybrid Readout Solution for GaN-Based Detectors
Using CMOS Technology" (Section 3.1.1), here with a servoed gate and a
class-AB integrator and buffer that follow input currents far above their
quiescent bias.

The figures in this datasheet come from ngspice on the kit's device models.
Each names the run that made it and whether it comes from the schematic,
from the channel with its cells extracted, or from the model. "Extracted
cells" means that all five cells are simulated from Magic's extraction of
their drawn layout (every capacitance kept), with the nets between them
loaded as the drawn channel's extraction gives. "Extracted core" marks
older runs in which only the limiter, the amplifier and the feedback bank
were extracted and the bias and the buffer came from their schematics with
estimated wire loads. The drawn channel's own row is simulated on the flat
extraction of the whole channel. The runs are listed in section 13.

2. Block diagram
----------------

The channel is five leaf cells, each an xschem schematic, joined in one
SPICE subcircuit (``netlist/ctia_channel.spice``).

::

              VHV (detector bias, up to 9 V)
               |                 |
           [detector]      +-----+------------------------+
               | DET       | ctia_limiter                 |
               +---------->| MLIM (drain-extended) --> IN |
                           | replica + error amp: VGL     |
                           +-----+------------------------+
                                 | IN (summing node, 1.1 V)
                     +-----------+-----------+
                     | ctia_bank: 1, 2, 6    |   G1, G2, RST
                     | units, T-switch reset |
                     +--+-----------------+--+
                        |                 |
                   IN --+--[-] ctia_amp --+-- VINT --> ctia_buffer --> OUT
              VREF -------[+] class AB                                 2 pF
             ctia_bias (beta multiplier, res_high_po) -> IBAMP, IBBUF, IBLIM, EN

The blocks are described in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cell
     - Function
   * - ctia_bias
     - Constant-gm beta multiplier on res_high_po with a start-up circuit
       and one output mirror for each block. EN low switches it off.
   * - ctia_limiter
     - MLIM, an nfet_g5v0d10v5 in common gate between DET and IN. Its gate
       VGL is set by a replica MREP whose source an error amplifier holds
       at VREF, pulling VGL down against a pfet_g5v0d10v5 source from VHV.
       A clamp input pulls VGL down once IN rises 0.15 V above VREF, and a
       quench trip sharing its tail pulls VGL and its hold capacitor to VSS
       there. A pull-down powered from VHV holds VGL at VSS without VDD or
       EN, and a reset boost recharges VGL while the reset switch is
       closed.
   * - ctia_amp
     - NMOS input pair with an lvt PMOS mirror load, a class-AB push-pull
       second stage with a floating translinear control, Miller
       compensation with a nulling resistor, and a reset capacitor with its
       own resistor switched in while the reset switch is closed. EN low
       switches off its output devices and loops and parks VINT at VREF.
   * - ctia_bank
     - Nine cap_mim_m3_1 units of 50 fF in a common centroid, switched as
       1, 2 and 6 units. Every range gate closes during reset, the
       deselected groups return to VREF before the T-switch reset opens,
       and the switch opens 270 to 385 ns after RST falls.
   * - ctia_buffer
     - Class-AB flipped voltage follower into the 2 pF ADC load. The lvt
       PMOS input device (20/1) sits in its own well with the body on its
       source. Its drain drives a short lvt sink (16/0.25) and, through a
       folding device, the source device's gate, which has an RC dominant
       pole to VDD. A 0.21 pF Miller capacitor behind 56 kohm damps the
       sink loop on a fast ramp, where the input device carries the Miller
       current. EN low switches both output devices off and leaves OUT at
       high impedance.

3. Pins
-------

The channel has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 12 16 18 54

   * - Pin
     - Type
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.95 V
     - core supply
   * - VHV
     - supply
     - 3.3 to 9 V
     - limiter gate servo, 32 nA at 9 V while integrating (tt); 3.4 uA at
       tt and 5.2 uA at ff_hot while RST is high, from the servo's reset
       boost (power bench)
   * - DET
     - analog input
     - 0 to VHV
     - detector anode, limiter drain
   * - VREF
     - analog input
     - 1.1 V
     - integrator reference, drives gates and switch midpoints only
   * - RST
     - digital input
     - CMOS, VDD
     - high resets the integrator to VREF
   * - G1, G2
     - digital input
     - CMOS, VDD
     - range, C = 50 + 100 G1 + 300 G2 fF, changed only in reset
   * - EN
     - digital input
     - CMOS, VDD
     - low powers every block down and turns the limiter off
   * - OUT
     - analog output
     - 0.8 V span
     - buffer output into the 2 pF ADC load

4. Operating conditions
-----------------------

The channel is specified and simulated under the conditions below. The
benches feed VREF through 1 kohm, VHV and the detector cathode from one
source through 1 kohm each, and the digital inputs through 50 ohm with
1 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Condition
     - Value
     - Note
   * - Supply VDD
     - 1.7 to 1.95 V
     - 1.8 V at the typical corner
   * - Temperature
     - -40 to 85 C
     -
   * - Detector bias VHV
     - 3.3 to 9 V
     - 9 V at every sign-off corner, and the servo lifts VGL from 3.3 V
   * - Reference VREF
     - 1.1 V
     - sets IN and VINT's reset level
   * - Detector capacitance
     - 0.5 pF
     - at DET, bench model
   * - Detector current, proportional
     - 100 to 200 pA
     - slope rows up to 3 uA, stretch to 6 uA
   * - Avalanche current
     - 5 uA above 7 V breakdown
     - bench model, quenched by the limiter
   * - ADC load at OUT
     - 2 pF
     -

The sign-off corners pair the process with supply, temperature and the
passives as follows. Crossings of these pairings were run once on each
block's shortest bench and are recorded in the crossings notes.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 20 20

   * - Corner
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
   * - ss_cold
     - ss
     - 1.7 V
     - -40 C
     - high
     - 9 V
   * - ff_hot
     - ff
     - 1.95 V
     - 85 C
     - low
     - 9 V

5. Timing
---------

5.1 Frame
~~~~~~~~~

A frame is a reset followed by an integration. While RST is high every
range gate is closed, so the whole 450 fF bridges the reset switch on every
range, and the amplifier drives VINT to VREF plus its offset. When RST
falls, the deselected groups return to VREF while the switch is still
closed, and the switch opens after the bank's release delay. The range
bits G1 and G2 must change only while RST is high. The integration then
runs until the next reset or until VINT reaches its bottom rail.

.. list-table::
   :header-rows: 1
   :widths: 48 22 30

   * - Parameter
     - Value
     - Source
   * - RST high (reset length)
     - 2 to 3 us
     - 3 us at most while the detector is biased above breakdown
   * - Reset settling, OUT within 2 mV after 0.8 V of integration
     - 1.21 to 1.77 us
     - settle bench, row reset_settle, extracted core
   * - Release delay, RST falling to the switch opening
     - 270 to 385 ns
     - bank_block bench at the crossings, extracted bank
   * - G1, G2 change
     - while RST is high
     - settled before RST falls
   * - Start-level step at the release
     - -20.2 to 25.9 mV
     - pedestal bench, 10 samples a corner, extracted cells with lumped
       loads; on the flat extraction of the drawn channel the step is
       about 12 mV higher and reaches 29.9 mV at ss_cold on 50 fF

The frame window used by the benches opens 50 mV below the reset level, so
the start-level step and the release transient are kept out of the slope.

5.2 Enable sequence
~~~~~~~~~~~~~~~~~~~

EN low powers every block down, and a pull-down powered from VHV holds the
limiter's gate at VSS, so the detector is isolated whatever the order in
which VDD, VHV and VREF come up. The bias starts within 3.56 us of VDD or
EN at the sign-off corners (row bias_startup). While EN is low the anode charges towards VHV,
about 4 pC on 0.5 pF, so RST must be high from before EN rises, and after
EN rises four reset pulses of 2.5 us with 0.5 us gaps discharge the anode.
The frame that follows them is the first one that counts, and its gain is
within 0.009% of a steady frame's (enable bench, extracted core). With EN
low and RST low the channel draws 20.4 nA or less from VDD; with RST high,
about 67 nA at ff_hot (section 8). A single
long reset would also discharge the anode, but an avalanche that starts in
it would run for the whole reset, so the reset is pulsed.

5.3 Saturation and quench
~~~~~~~~~~~~~~~~~~~~~~~~~

When VINT reaches its bottom rail, IN rises. Once IN passes VREF + 0.15 V
while RST is low, the quench trip pulls VGL and its hold capacitor to VSS,
so the limiter is off and the detector current charges the anode upwards
until the reverse bias falls below breakdown and the avalanche dies. IN
then stays where the trip left it, 1.34 to 1.40 V. When RST rises, TRIP
decays on its sink and the reset boost lifts VGL from VSS in about 1 us,
so a quench that was still running at the reset edge ends before the
detector is biased again. The limiter then discharges the anode through
the reset switch, and the frame after a saturation has its normal gain.
An avalanche that starts during a reset, or too shortly before one for the
trip to act, flows through the reset switch until the switch opens and is
quenched in the next frame, which is why a reset is at most 3 us long while
the detector is above breakdown.

The table gives the quench from the avalanche's onset until the detector
current stays below 10 nA, with a 5 uA avalanche at 9 V on 450 fF.

.. list-table::
   :header-rows: 1
   :widths: 52 22 26

   * - Parameter (5 uA avalanche at 9 V)
     - Value
     - Corner
   * - Quench, avalanche in a frame
     - 0.43 to 0.61 us
     - ss_cold worst
   * - Quench, avalanche 0.6 or 1.0 us before a 2 or 3 us reset
     - 0.43 to 0.58 us
     - ss_cold worst
   * - Quench, avalanche at the start of a 3 us reset
     - 3.68 to 3.98 us
     - ss_cold worst
   * - Quench at ff, 1.7 V, 85 C, low passives, every case
     - 3.74 us at worst
     - row quench_time_low_supply
   * - IN while saturated, held 2.5 ms
     - 1.34 to 1.38 V
     - ss_cold to ff_hot
   * - Detector current at the end of 2.5 ms
     - below 0.001 nA
     - every corner
   * - Gain of the frame after a saturation
     - within 0.035%
     - ff_hot worst

These come from the clamp and saturation benches of the sign-off run on
commit 3a5e715 with all five cells extracted (section 13). An onset
sweep near the reset edge is described in section 14.

6. Transfer
-----------

6.1 Gain and full scale
~~~~~~~~~~~~~~~~~~~~~~~

VINT falls at I/C while integrating, and OUT follows VINT with the buffer's
gain of 0.976 to 0.979. The table below gives the effective feedback
capacitance, the conversion gain at OUT and the full scale of each range.
The capacitance moves with the kit's MIM corners (high at ss_cold, low at
ff_hot), so the gain of each range is calibrated by the system, as is usual
for a CTIA. The figures are the model's, from its block runs with the core
extracted (model bench in the CI run, section 13).

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Range
     - C, tt / ss_cold / ff_hot
     - Gain at OUT, tt / ss_cold / ff_hot
     - Full scale at tt (0.8 V at VINT)
     - Offset of VINT at tt
   * - G2 G1 = 00
     - 50.1 / 57.9 / 43.2 fF
     - 3.127 / 2.706 / 3.630 uV/e
     - 250 ke (40 fC)
     - -22.3 mV
   * - 01
     - 149.7 / 172.6 / 129.0 fF
     - 1.048 / 0.908 / 1.215 uV/e
     - 747 ke (120 fC)
     - -10.5 mV
   * - 10
     - 348.6 / 402.1 / 300.2 fF
     - 0.450 / 0.390 / 0.522 uV/e
     - 1.74 Me (279 fC)
     - -6.4 mV
   * - 11
     - 447.9 / 516.7 / 385.7 fF
     - 0.350 / 0.303 / 0.406 uV/e
     - 2.24 Me (358 fC)
     - -5.8 mV

The offsets are of the extracted cells with lumped loads; on the flat
extraction of the drawn channel the start-level step, and so the offset,
is about 12 mV higher on 50 fF. The offset is VINT's start level at the
release, from the fit of the ramp, against VREF. It holds the amplifier's offset, the drop of the input current
across the reset switch and the start-level step. The range ratios under
mismatch are given in section 7. Against the capacitance that the kit gives the
drawn bank at each corner, the 1 nA ramp gain at OUT is within 3.11% on every
range and corner (row function), and 2.42% against the nominal capacitance at
tt (row function_tt). Most of that is the buffer's gain of 0.978.

6.2 Output window
~~~~~~~~~~~~~~~~~

OUT sits above VINT by the buffer's level shift, which falls with
temperature and the fast corner. The table gives OUT's reset level and its
lowest linear level (VINT 0.81 V below its reset level) on 450 fF with a
1 nA ramp, from the inl bench with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - OUT at reset
     - OUT lowest linear
     - Buffer gain
     - INL at OUT over 0.8 V
   * - tt, 1.8 V
     - 1.437 V
     - 0.645 V
     - 0.979
     - 0.133%
   * - ss_cold, 1.7 V
     - 1.659 V
     - 0.866 V
     - 0.978
     - 0.111%
   * - ff_hot, 1.95 V
     - 1.246 V
     - 0.456 V
     - 0.976
     - 0.285%

At ss_cold and 1.7 V OUT resets 41 mV below VDD, so the ADC's input range
must reach VDD there. VINT's own INL over 0.8 V is 0.023 to 0.070%, so most
of the INL at OUT is the buffer's.

6.3 Slope against input current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slope of the ramp at OUT on 450 fF, over the central 0.5 V, is compared
with the 1 nA slope from 100 pA to 6 uA with the light held through reset
(slope_sweep bench, datasheet run, section 13). The table gives the
difference in percent.

.. list-table::
   :header-rows: 1
   :widths: 20 26 27 27

   * - Current
     - tt
     - ss_cold
     - ff_hot
   * - 100 pA*
     - -0.013
     - -0.042
     - see below
   * - 300 pA*
     - -0.014
     - -0.029
     - see below
   * - 1 nA
     - 0 (reference)
     - 0 (reference)
     - 0 (reference)
   * - 3 nA
     - 0.002
     - -0.004
     - 0.265
   * - 10 nA
     - 0.037
     - 0.021
     - 0.401
   * - 30 nA
     - 0.077
     - 0.032
     - 0.497
   * - 100 nA
     - 0.317
     - 0.309
     - 0.638
   * - 300 nA
     - -0.527
     - -0.543
     - -0.198
   * - 1 uA
     - -0.01
     - -0.91
     - 0.66
   * - 3 uA
     - -0.80
     - -3.40
     - 0.48
   * - 6 uA
     - -14.8
     - -26.4
     - -11.6

The two lowest currents (marked \*) are taken over 0.05 to 0.25 V below the
reset level, since a full 0.5 V window would take milliseconds, and are
compared with 1 nA over the same window.

From 1 nA to 1 uA the slope holds within 1% at every corner. Below 1 nA at
85 C the few pA that leak from IN (section 14) lower the slope, by about 4%
at 100 pA. At 3 uA the slope holds within 3.40% (row slope_3u), of which
the buffer's share is 0.80 to 1.88%. On the flat extraction of the drawn channel, at ff, 1.7 V, -40 C
with the low passives, where the integrator has the least margin, the
3 uA slope is 3.01% off at OUT (row slope_3u_drawn). At 6 uA the amplifier
slews, so VINT itself is 15 to 28% off (stretch row slope_6u).

7. Electrical characteristics
-----------------------------

7.1 Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row of the specification is listed below with its worst corner and
its margin, with all five cells extracted, from ``signoff run
signoff/ctia.toml`` on the circuit and layout of commit 3a5e715 (section 13). Margin is the distance of
the worst figure from the limit, negative where the row is missed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 24 14 18

   * - Row
     - Limit
     - Extracted cells, worst (corner)
     - Margin
     - Status
   * - function_tt, 1 nA gain against nominal 1/C, four ranges
     - 5%
     - 1.66% (tt)
     - 3.34%
     - met
   * - function, against the corner's own 1/C
     - 5%
     - 2.72% (ff_hot)
     - 2.28%
     - met
   * - ratio_c2_c1, 10 mismatch samples a corner
     - 2.91 to 3.09
     - 2.979 to 3.005 (tt worst)
     - 0.069
     - met
   * - ratio_c3_c1
     - 6.79 to 7.21
     - 6.948 to 7.036 (tt worst)
     - 0.158
     - met
   * - ratio_c4_c1
     - 8.73 to 9.27
     - 8.933 to 9.046 (tt worst)
     - 0.203
     - met
   * - ramp_inl, 450 fF over 0.8 V at VINT, 1.7 V, slow and cold
     - 0.5%
     - 0.028% (ss_cold)
     - 0.472%
     - met
   * - slope_3u, 450 fF, central 0.5 V at OUT
     - 5%
     - 3.40% (ss_cold)
     - 1.60%
     - met
   * - clamp_vin, 5 uA avalanche at 9 V
     - 1.95 V
     - 1.400 V (ff_hot)
     - 0.550 V
     - met
   * - quench_time, detector below 10 nA
     - 5 us
     - 3.98 us (ss_cold)
     - 1.02 us
     - met
   * - reset_settle, within 2 mV after 0.8 V
     - 2 us
     - 1.77 us (ss_cold)
     - 0.23 us
     - met
   * - power, 1.8 V, 27 C, tt
     - 13 uW
     - 11.42 uW (tt)
     - 1.58 uW
     - met
   * - ptc_gain, model against transistor ramp gain
     - 3%
     - 0.50% (tt)
     - 2.50%
     - met (model)
   * - model_slope, model against transistors, 1 nA on 450 fF
     - 2%
     - 0.049% (ff_hot)
     - 1.95%
     - met (model)
   * - pm_integrate, 450 fF
     - 45 deg
     - 50.3 deg (ss_cold)
     - 5.3 deg
     - met
   * - pm_reset, worst of four ranges
     - 45 deg
     - 64.9 deg (ss_cold)
     - 19.9 deg
     - met
   * - pm_buffer, into 2 pF
     - 45 deg
     - 54.2 deg (ff_hot)
     - 9.2 deg
     - met
   * - bias_startup, to 90% of final current
     - 10 us
     - 3.56 us (ss_cold)
     - 6.44 us
     - met

The two stretch rows of the specification are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 14 26 20

   * - Stretch row
     - Limit
     - Extracted cells, worst (corner)
     - Status
   * - read_noise, 50 fF, CDS pair, estimated from .noise
     - 150 e
     - 1067 e (ff_hot)
     - missed
   * - slope_6u, 450 fF
     - 5%
     - 26.4% (ss_cold)
     - missed

7.2 Rows of the project
~~~~~~~~~~~~~~~~~~~~~~~

The project holds the channel to eleven rows of its own, which guard the
reset release, the buffer on the fast ramp, the enable and saturation
sequences, the standby current, the supply rejection, the servo's margin
and the quench at the lowest supply. The figures are from the same run on
commit 3a5e715 (section 13); slope_3u_drawn comes from ``signoff run
signoff/ctia_channel.toml`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 36 12 22 12 18

   * - Row
     - Limit
     - Extracted cells, worst (corner)
     - Margin
     - Status
   * - pedestal, start-level step at the release, 10 samples a corner
     - 30 mV
     - 25.9 mV (ss_cold; 29.9 mV on the drawn channel, below)
     - 4.1 mV
     - met
   * - pm_release, RST low with the switch closed
     - 45 deg
     - 57.3 deg (ss_cold)
     - 12.3 deg
     - met
   * - ramp_inl_out, INL at OUT over VINT's 0.8 V
     - 0.5%
     - 0.279% (ff_hot)
     - 0.221%
     - met
   * - slope_buffer, buffer's share of the 3 uA slope error
     - 2%
     - 1.88% (ff_hot)
     - 0.12%
     - met
   * - pm_buffer_ramp, 5 mV steps on a 6.7 V/us fall into 2 pF
     - 60 deg
     - 60.4 deg (ss_cold)
     - 0.4 deg
     - met
   * - first_frame_after_enable
     - 5%
     - 0.005% (tt)
     - 4.99%
     - met
   * - frame_after_saturation
     - 5%
     - 0.035% (ff_hot)
     - 4.96%
     - met
   * - standby, VDD current with EN low
     - 100 nA
     - 20.4 nA (ff_hot)
     - 79.6 nA
     - met
   * - psrr, VDD to VINT at 100 kHz on 50 fF
     - 40 dB
     - 18.9 dB (tt; OUT 17.8 dB)
     - -21.1 dB
     - missed, in signoff/pending
   * - pm_servo, VGL servo, integrating and in reset, VHV 3.3 and 9 V
     - 45 deg
     - 49.8 deg (ff_hot, in reset)
     - 4.8 deg
     - met
   * - quench_time_low_supply, quench at ff, 1.7 V, 85 C, low passives
     - 5 us
     - 3.74 us (ff, 1.7 V)
     - 1.26 us
     - met
   * - slope_3u_drawn, slope_3u on the drawn channel, ff, 1.7 V, -40 C, low passives
     - 5%
     - 3.01%
     - 1.99%
     - met

The start-level step is trimmed by dummies that track the reset switch's
halves and a plate on DZ, which rises by VDD sampled at the release: 25.9
mV worst over ten mismatch samples a corner (ss_cold; -20.2 mV at ff_hot),
on the extracted cells with lumped loads. On the flat extraction of the
drawn channel the step is larger: -6.9 to 29.9 mV over the same samples,
29.9 mV at ss_cold on 50 fF, 0.1 mV inside the row, since the couplings
between the channel's nets, which the lumped loads put to ground, add
about 12 mV (pedestal deck on the drawn channel, outside CI;
signoff/pending).
The eight crossings read 23.7 mV nominal at worst with the plate of
b745b58 (make crossings, before the bias and the buffer were drawn); they
were not run with the present plate.

Supply rejection. 10 mV peak of 100 kHz on VDD and on the controls' high
levels, during a 1 nA ramp on 50 fF, reaches VINT at 18.9 dB at tt (psrr
bench). Ripple on one block at a time gives the shares at VINT (psrr_blocks
bench, tt, before the bank was redrawn): amplifier -19.5 dB, bank -16.4 dB,
limiter -50.6 dB, bias -74 dB, controls -64.5 dB, buffer -107 dB. The
redrawn bank's share is -41.5 dB (AC about the integrating point, tt). The
amplifier's share is its input-referred ripple of -46 dB times the noise
gain of 21 on 50 fF; the row is not met (section 14 and signoff/pending).
VGL carries 1.97% of the ripple at tt with the bias drawn.

Servo. Steps of 2 mV on the servo's target give no overshoot while
integrating; in reset, with the pull-up boost on, they read 56.9, 64.2 and
49.8 deg at tt, ss_cold and ff_hot (servo bench), with RZ, 70 kohm in
series with the hold capacitor. The boost is strong enough to lift VGL from
VSS within a 2 us reset at ss_cold.

The buffer's share of the 3 uA slope error is 1.88% at ff_hot, 1.37% at
tt and 0.80% at ss_cold. VINT itself is 1.4 to 4.2% slow at 3 uA on the
five cells with lumped loads, and OUT within 0.48 to 3.40%. On the flat
extraction of the drawn channel at ff, 1.7 V, -40 C the row reads 3.01%
at OUT.

7.3 Drawn cells
~~~~~~~~~~~~~~~

Each drawn cell is signed off alone with DRC in the kit's KLayout deck and
in Magic's full rules, LVS against its schematic, and one row on the block
alone, extracted, and so is the channel assembled from the five cells. Its
rows are the specification's function row, and the slope_3u row at ff,
1.7 V, -40 C with the low passives, on the flat extraction of the whole
drawn channel. The figures come from the cell runs (section 13).

.. list-table::
   :header-rows: 1
   :widths: 16 18 36 30

   * - Cell
     - Size
     - Block row
     - Extracted (tt, ss_cold, ff_hot)
   * - ctia_limiter
     - 140.5 x 79.2 um
     - capacity at IN = VREF, at least 20 uA
     - 48.8, 52.3, 47.0 uA
   * - ctia_amp
     - 69.5 x 87.4 um
     - DC gain over OUT 0.3 to 1.1 V, at least 75 dB
     - 82.6, 83.3, 76.1 dB
   * - ctia_bank
     - 229.6 x 47.1 um
     - IN to VINT beyond one unit, at most 0.5 fF
     - 0.254, 0.256, 0.255 fF
   * - ctia_bias
     - 65.5 x 37.7 um
     - start-up after the supply or EN, at most 10 us
     - 1.55, 3.55, 0.81 us
   * - ctia_buffer
     - 48.1 x 62.8 um
     - margin into 2 pF from a 10 mV step, at least 45 deg
     - 59.7, 65.1, 54.6 deg
   * - ctia_channel
     - 90.9 x 590.1 um
     - function on the drawn channel, at most 5%; slope_3u at ff, 1.7 V,
       -40 C, at most 5%
     - 2.48, 2.14, 3.67%; 3.01%

8. Power
--------

The quiescent power at 1.8 V, 27 C and tt is 11.42 uW (power row), of which
0.29 uW is drawn from VHV at 9 V (32 nA). The power row is taken while
integrating. While RST is high the servo's reset boost draws 3.4 uA from
VHV at tt (2.3 uA at ss_cold, 5.2 uA at ff_hot), and the channel takes
47.9 uW at tt (31.4 uW at ss_cold, 73.5 uW at ff_hot), averaged over the
last 2 us of the power bench's first reset. A frame's average power rises
with the reset's share: at tt, frames with a 3 us reset reach 13 uW once
they are shorter than about 69 us. The table below splits it by
block, from the power_blocks bench with the core extracted (datasheet run,
section 13),
which puts a 0 V source in each block's VDD and averages over the same 20 us
of idle integration as the power row. The bias block's share is its own
branches, and the current that it mirrors into a block is counted in that
block.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Power at tt
     - Note
   * - ctia_amp
     - 7.67 uW
     - 67%, the input pair's tail, the class-AB loop and output stage
   * - ctia_buffer
     - 1.95 uW
     - 17%, the class-AB follower and its level shift
   * - ctia_bias
     - 1.37 uW
     - 12%, the beta multiplier and its reference branches
   * - ctia_limiter, from VDD
     - 0.12 uW
     - the servo's error amplifiers
   * - ctia_limiter, from VHV at 9 V
     - 0.29 uW
     - 32 nA, the servo's current source and divider
   * - ctia_bank
     - below 0.0001 uW
     - leakage of the switches and their logic
   * - channel
     - 11.40 uW
     - the power row's 11.42 uW within 0.02 uW

With EN low every block is powered down: the bias stops, the amplifier's and
the buffer's output devices and self-biased loops are switched off, the
amplifier parks VINT at VREF and OUT is left at high impedance. The table
gives the currents with the supplies on, EN low and RST low, averaged over
the last 50 us of 200 us (standby bench, row standby, and standby_blocks for
the split, core extracted; standby runs, section 13). With RST held high
the amplifier's RST inverter adds about 47 nA at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Current with EN low
     - tt
     - ss_cold
     - ff_hot
   * - VDD, whole channel
     - 0.17 nA
     - 0.09 nA
     - 20.4 nA
   * - VHV at 9 V
     - 2.0 nA
     - 0.23 nA
     - 10.1 nA
   * - of VDD: ctia_amp
     - 0.04 nA
     - 0.00 nA
     - 18.1 nA
   * - of VDD: ctia_bank
     - 0.01 nA
     - 0.00 nA
     - 1.8 nA
   * - of VDD: ctia_limiter
     - 0.12 nA
     - 0.08 nA
     - 0.35 nA
   * - of VDD: ctia_buffer and ctia_bias
     - 0.005 nA
     - 0.002 nA
     - 0.08 nA

Most of the amplifier's 18.1 nA at ff_hot is the off-state leakage of its lvt
output PMOS at L = 1.

9. Noise
--------

The read noise is the rms of a correlated double-sampling pair 100 us apart at
OUT, referred to electrons at the integrator, with reset kT/C excluded. ngspice
has no periodic noise analysis and its devices are silent in transient, so the
figure is an estimate from .noise in the integrating state: the output spectrum
is weighted by the CDS pair's transfer ``|2 sin(pi f T)|^2`` and integrated
cell by cell over the grid. The table gives the noise bench's figure on 50 fF
with the 0.5 pF detector, and the limiter's own share (sign-off run on
3a5e715).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Read noise, 50 fF
     - At OUT
     - Limiter's share
   * - tt
     - 1047 e
     - 3.3 mV rms
     - 50 e
   * - ss_cold
     - 992 e
     - 2.7 mV rms
     - 41 e
   * - ff_hot
     - 1067 e
     - 3.9 mV rms
     - 58 e

The amplifier gives 966 to 1036 e of the read noise and flicker noise
720 to 771 e (noise bench of the sign-off run on 3a5e715, which sums the output spectra of each block's
devices and of every flicker source), so about half of the pair's noise
power is flicker noise that a 100 us interval does not remove. The
amplifier's noise reaches OUT with the noise gain (Cin + C)/C, about 21 on
50 fF, where Cin holds the 0.5 pF detector and the 0.4 pF of deselected
units. The model's spectra give 1044, 1496, 2168 and 2504 e on the four
ranges at tt, that is 3.3, 1.6, 1.0 and 0.88 mV rms at OUT. The stretch row
of 150 e is missed by a factor of 7.

10. Curves
----------

The curves are drawn by committed scripts: ``doc/plots.py`` for the slope
sweep, the noise spectrum, the photon transfer and the quench, and
``benches/plot_ramp.py`` for the ramps. ``make datasheet`` runs every bench
behind them and draws them again.

.. figure:: ramp_tt.png

   1 nA ramps at OUT on the four ranges at tt, extracted core (function
   bench in the datasheet run).

.. figure:: slope_sweep.png

   Slope on 450 fF against the 1 nA slope, 100 pA to 6 uA, at the three
   corners, extracted core (slope_sweep bench in the datasheet run).

.. figure:: ptc_tt.png

   Photon transfer of the model at tt on the four ranges, variance against
   mean of CDS frames, with the line of the transistor ramp gain, from the
   model's block runs on the extracted core (model bench and the records in
   the datasheet run).

.. figure:: noise_tt.png

   Output noise density at OUT on the four ranges at tt, from the model's
   .noise block runs on the extracted core (model bench in the datasheet
   run).

.. figure:: quench_tt.png

   Quench of a 5 uA avalanche at 9 V at tt, all five cells extracted,
   triggered in a frame, 0.6 us before a 3 us reset and at the start of a
   3 us reset: the avalanche current and IN (clamp bench in the datasheet
   run, drawn by ``doc/plots.py quench``).

11. Layout
----------

Every cell is drawn by a Magic Tcl script and extracted by the sign-off,
with zero DRC errors in both decks and an LVS match, and the channel is
assembled from the five drawn cells in one column. The channel is
90.9 x 590.1 um, so the pitch of the later 8-channel array is 90.9 um. Its
supplies and inputs leave on the bottom edge and OUT on the top edge. The
drawing is described in the layout notes.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - Size
     - Place in the channel, from the bottom
   * - ctia_limiter
     - 140.5 x 79.2 um
     - first, turned upright
   * - ctia_amp
     - 69.5 x 87.4 um
     - second
   * - ctia_bank
     - 229.6 x 47.1 um
     - third, turned upright, array at the bottom
   * - ctia_buffer
     - 48.1 x 62.8 um
     - fourth
   * - ctia_bias
     - 65.5 x 37.7 um
     - top
   * - ctia_channel
     - 90.9 x 590.1 um
     - pitch 90.9 um

.. figure:: layout_ctia_channel.png

   ctia_channel, 90.9 x 590.1 um.

.. figure:: layout_ctia_limiter.png

   ctia_limiter, 140.5 x 79.2 um.

.. figure:: layout_ctia_amp.png

   ctia_amp, 69.5 x 87.4 um.

.. figure:: layout_ctia_bank.png

   ctia_bank, 229.6 x 47.1 um.

.. figure:: layout_ctia_bias.png

   ctia_bias, 65.5 x 37.7 um.

.. figure:: layout_ctia_buffer.png

   ctia_buffer, 48.1 x 62.8 um.

12. Model
---------

12.1 Equations
~~~~~~~~~~~~~~

The Python model (``model/``) composes the blocks that the model bench
simulates at the corner, through the sign-off's netlist, so the drawn
blocks are extracted. For range k with effective capacitance C_k, offset
V_k and buffer gain A with shift V_s, a charge Q gives::

    x    = Q / C_k
    VINT = VREF + V_k - (x + k2 x^2 + k3 x^3)
    OUT  = A VINT + V_s

C_k and V_k come from the integrator (limiter, amplifier and bank) on each
range, the cubic from VINT against integrated charge on 450 fF over 0.8 V,
and A and V_s from the buffer alone. The read noise of each range is the
CDS variance of its .noise output spectrum. The photon transfer draws
4 000 000 frames of Poisson photo-electrons at each of eight levels from
dark to 0.9 of full scale, adds the read noise, differences each frame
against its first sample and fits variance against mean. The slope of the
line is the conversion gain, as in "A Hybrid Readout Solution for GaN-Based
Detectors Using CMOS Technology" (Section 4.3), and the seeds are fixed.

12.2 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the model's rows at each corner (model bench in the
CI run, extracted core). ptc_gain compares the photon-transfer gain with
the transistor ramp gain of the same range, and model_slope compares the
composed blocks' 1 nA slope on 450 fF with the whole channel's, simulated
again inside the bench.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - ptc_gain, worst of four ranges
     - Model slope against channel
     - model_slope
   * - tt
     - 0.47%
     - 2.1852 against 2.1852 mV/us
     - 0.0006%
   * - ss_cold
     - 0.30%
     - 1.8936 against 1.8936 mV/us
     - 0.0028%
   * - ff_hot
     - 0.34%
     - 2.5353 against 2.5342 mV/us
     - 0.042%

Each range draws its frames from the same seed at every corner, so the
statistical error of the fitted slope repeats from corner to corner.

12.3 Records
~~~~~~~~~~~~

The long records run the model outside CI (``make records`` at a corner,
``make datasheet`` at tt): photon transfer at 40 levels from dark to 0.95
of full scale on every range, and the linearity of VINT and OUT over 200
points. At tt (datasheet run) the photon transfer gives 3.142,
1.047, 0.451 and 0.350 uV/e on the four ranges against transistor ramp
gains of 3.128, 1.048, 0.450 and 0.350 uV/e, that is +0.43, -0.04, +0.20
and +0.04% with standard errors of 0.20, 0.15, 0.14 and 0.14%. The
transistor ramps at 1 nA depart from the line through their ends by 0.29,
0.22, 0.068 and 0.054% over 0.8 V on 50, 150, 350 and 450 fF, while the
model's cubic, fitted on 450 fF, gives 0.002% on each, so the model's VINT
is within 2.1, 1.3, 0.6 and 0.5 mV of the transistors'. The curvature of the
two small ranges is an open item (section 14).

13. Runs
--------

Every figure above comes from one of the runs in the table below, made on
2026-12-23 to 2026-12-25 on this repository.

.. list-table::
   :header-rows: 1
   :widths: 20 46 34

   * - Run
     - Command
     - Netlist
   * - sign-off run
     - ``signoff run signoff/ctia.toml`` on the circuit and layout of
       commit 3a5e715 (2026-12-25, 00:08), with all five cells drawn:
       SIGNOFF OPEN, every row met but psrr, which signoff/pending lists,
       and both planted faults caught. Sections 5.3, 7.1, 7.2 and 9 come
       from it, and the start-level step of 5.1
     - extracted cells, and the model rows from the model bench
   * - quench runs
     - ``signoff sim`` of the clamp bench on dd27886, before the quench
       trip, for the figures of the design it replaced (Design failures),
       and onset sweeps of the clamp bench's timing on fe8c6b8 (section
       14)
     - extracted cells
   * - drawn cells and channel
     - ``signoff run`` on the five cell configurations and on
       signoff/ctia_channel.toml on 3a5e715, all SIGNOFF PASS; ``make
       wiring`` on 6d70f9a for the loads between the cells, before the
       limiter grew
     - drawn cells and channel, extracted
   * - issue 22 runs
     - probe decks on the flat extraction of the drawn channel and on the
       extracted cells, outside the project, for the attempts in Design
       failures; ``signoff sim`` of the stability bench at ff, 1.7 V,
       -40 C on ef9cea7 (43.6 deg)
     - drawn channel and cells, extracted
   * - CI run
     - ``.ci/run`` in a fresh clone with an empty HOME on commit 71f4d35
       (2026-12-24, 01:38), which runs ``signoff run`` on
       ``signoff/ctia.toml`` (SIGNOFF OPEN: psrr and pm_integrate open)
       and on the three cell configurations (SIGNOFF PASS), before the
       bias and the buffer were drawn. Sections 5, 6, 8 to 10 and 12 keep
       figures of the CI run on 059aa8b, before the bank was redrawn,
       where they name no other run
     - extracted core, and the model rows from the model bench
   * - issue 13 runs
     - ``signoff sim`` of single benches on 2026-12-24: psrr_blocks at tt,
       the servo bench at three corners, the pedestal bench without
       mismatch at five corners and the pedestal bench of ``make
       crossings`` at its eight cases on 71f4d35; the stability bench at
       the three corners on b745b58, with its transient operating points
     - extracted core
   * - cell runs
     - ``signoff run`` on the three cell configurations, after the
       amplifier's power-down was drawn
     - drawn cells, extracted
   * - datasheet run
     - the ``signoff sim`` and plot commands of ``make datasheet``, run
       one by one on the circuit and layout of 3a5e715 (2026-12-25):
       function, model, slope_sweep, clamp and power_blocks benches at
       their corners, the model's records at tt, and the curves. Sections
       6.3, 8 and 10 come from it
     - extracted core
   * - reset and drawn-channel runs
     - ``signoff sim signoff/ctia.toml power`` at the three corners on
       a086038 with the reset figures that the power bench now prints
       (pin VHV and section 8), and the pedestal deck without the channel
       netlist on the flat extraction of the drawn channel, 10 samples a
       corner, from a scratch configuration outside the project (sections
       5.1, 6.1 and 7.2)
     - extracted cells; drawn channel
   * - standby runs
     - ``signoff sim signoff/ctia.toml standby_blocks`` at the three corners
       on 3a5e715, and the standby bench's deck of that sign-off run at
       ff_hot with RST held high (66.9 nA), outside CI
     - extracted core
   * - crossing runs
     - ``make crossings`` on b745b58 (2026-12-24): each block's shortest
       bench, the startup, pedestal and stability benches at eight
       crossings of the operating ranges, outside CI
     - limiter, amplifier and bank extracted

A run of every cell from its schematic was not repeated with the second
buffer and the power-down.

14. Limits of the design and open items
---------------------------------------

The channel is delivered with these limits. Most rows are simulated on
the five extracted cells with the nets between them loaded to ground as the
drawn channel's extraction gives, and only the row function, and slope_3u
at ff, 1.7 V, -40 C, are also run on the flat extraction of the whole drawn
channel. Antenna and density rules
are not checked. The read noise is an estimate from .noise, since ngspice has no
periodic noise analysis. Mismatch is run on the range ratios and the
start-level step only, with 10 fixed-seed samples a corner.

The items below are open, and each stands in ``signoff/pending`` with its
figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Figure and reason
   * - read_noise (stretch)
     - 992 to 1067 e against 150 e, set by the amplifier, with about half of
       the noise power in flicker noise (section 9).
   * - slope_6u (stretch)
     - 11.6 to 26.4% against 5%, since the amplifier slews.
   * - buffer gain
     - 0.976 to 0.979 against the budget of 0.99, since the buffer's input
       device is at L = 1 to keep VINT's load light. It lowers every range's
       gain by 2.1%, which the calibration of the range gain takes out.
   * - buffer input current
     - On the 3 uA ramp the buffer's input device carries 1.8 to 2.6 uA
       against 0.24 to 0.31 uA at rest, the sink's share once the folding
       device is off and the Miller current that damps the sink loop. Its
       source-drain voltage stays 0.11 V or more.
   * - OUT headroom
     - At ss_cold and 1.7 V OUT resets 41 mV below VDD, so a positive
       start-level step on 50 fF holds OUT at VDD for the first microseconds of
       a frame.
   * - standby in reset
     - The standby row is taken with RST low. With RST high the amplifier's
       RST inverter adds about 47 nA at ff_hot (66.9 nA in all).
   * - class-AB headroom
     - At ss_cold the amplifier's PMOS bias stack PB2 sits at 63 mV, so the
       sink of M7 is in triode and the floating class-AB control runs off its
       designed bias.
   * - schematic binning
     - ngspice bins a device of several fingers by its total width while the
       extraction gives one device a finger, so schematic figures of
       multi-finger devices differ from the drawn ones (the limiter's capacity
       by up to 20% at ss_cold, the amplifier's gain by 0.56 dB at ff_hot).
   * - limiter operating point
     - An operating-point analysis alone of the limiter's schematic stops at
       ss_cold, while the transient benches run.
   * - amplifier gain sweep
     - The lowest point of the amplifier's gain sweep lands at OUT = 0.296 V,
       just under the 0.3 V of the block row.
   * - crossings
     - Run once outside CI at eight crossings of process, supply,
       temperature, passives and VHV. The 50 fF start-level step, which
       missed there with the old fixed trim, read 19.4 mV at worst with
       the tracking trim of b745b58. The channel's integrating margin was 40.4 deg at
       ss, -40 C, 1.7 V with low passives (47.5 deg or more elsewhere) with
       the amplifier's output stage of b745b58, and the crossings were not
       run with the present one; the
       limiter's peak current is 19.3 uA at ss, 85 C, 1.95 V against its
       20 uA budget, the clamp held IN at 1.46 to 1.52 V before the quench
       trip against the plan's 1.45 V budget (the specification's limit is
       1.95 V), and the
       buffer's block bench settles in 2.05 us at ff, 85 C, 1.95 V with
       high passives.
   * - quench near a reset edge
     - Avalanches in 20 ns steps from 0.6 us before a 3 us reset to its edge
       are quenched within 4.40 us at every corner tried, but a band of
       onsets a few ns wide, where the trip acts at the edge itself, stays
       over 5 us (12.3 us at tt, 11.7 us at ss_cold).
   * - supply rejection (psrr)
     - 18.9 dB at tt against 40 dB: the amplifier's input-referred ripple
       of -46 dB times the noise gain of 21 on 50 fF. Cascode compensation
       reached 34.9 dB with every margin met but halved the slew rate and
       broke slope_buffer; four attempts are in Design failures.
   * - VGL ripple
     - VGL carries 1.97% of VDD's ripple at tt against the plan's 0.5%.
   * - leakage at IN
     - The drawn bank leaks 3.24 pA from IN at 85 C against the plan's
       2 pA.
   * - small-range curvature
     - On 50 and 150 fF the 1 nA ramp departs from a line by 0.29 and 0.22%
       over 0.8 V, which neither a row nor the model covers (section 12.3).
   * - IN landing
     - IN comes down from metal 5 to its track on a metal 4 pad beside the
       bank's array, outside the top-plate outlines.
