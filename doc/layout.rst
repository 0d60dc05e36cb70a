.. ===========================================================================
.. layout.rst              drawn cells and the assembled channel
.. ===========================================================================

Layout
======

1. Cells
--------

Every cell of the channel is drawn by one Magic Tcl script
(``layout/CELL.tcl``), which places the kit's device generators and draws
every wire itself. The amplifier, the bias generator and the buffer share the
row, channel, spine, capacitor and resistor procedures of
``layout/rows.tcl``, and the limiter its resistor serpentine.
``make layout`` runs the scripts into ``build/layout/``, ``make channel``
assembles the channel from the five GDS files, and ``make pictures`` draws
the pictures below with ``layout/plot_layout.py``. Each cell has its own
sign-off configuration (``signoff/CELL.toml``) with DRC in the kit's KLayout
deck and in Magic's full rules, LVS against the xschem netlist, and one row
on the block alone. In ``signoff/ctia.toml`` all five cells are simulated
from Magic's extraction with every capacitance kept, and the nets between
them carry the loads that the drawn channel's extraction gives (section 7).

The table below gives the size and the block row of each cell, from
``signoff run signoff/CELL.toml`` on the scripts of commit 3a5e715. Every
cell has 0 DRC errors in both decks and an LVS match.

.. list-table::
   :header-rows: 1
   :widths: 16 18 34 32

   * - Cell
     - Size
     - Block row
     - Extracted figure (tt, ss_cold, ff_hot)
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

2. Feedback bank
----------------

The nine 50 fF units form a 3 by 3 common centroid with C1 in the middle,
the two C2 units left and right of it and the six C3 units around them,
inside a ring of 16 dummy units whose plates are tied to VSS. Every top
plate is contacted by a narrow strip on its west edge, and IN joins the nine
top plates on metal 5 above the array. The bottom plates leave the array on
metal 2 and metal 1, so no VINT metal 3 lies under IN. Switches, logic, the
release delay and its capacitor sit in one PMOS and one NMOS row to the
right, with one metal 2 track for each net between the rows.

One unit was drawn alone and extracted first. Magic puts a capacitor
between the plates of the unit from metal 4 over the bottom plate, on top
of the kit's own device value of 50.73 fF, as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Top-plate contact
     - Extra capacitance between the plates
   * - full coverage (ccov 100)
     - 2.47 fF
   * - centred strip, ccov 20
     - 1.04 fF
   * - strip on one edge, as drawn
     - 0.87 fF
   * - strip on one edge with its via 4 pad
     - about 0.95 fF

Every unit carries the same extra capacitance, so the range ratios keep it
out. In the drawn bank IN to B2 is 1.42 fF and IN to B3 1.46 fF per unit
beyond the devices, and IN to VINT 1.71 fF beside C1. The units are
therefore drawn at 4.76 um, 48.2 fF of device, so that with their wiring
they are 50 fF at tt; at 4.85 um the extracted ramp gain was 3% low on
every range (Design failures, the bank's entry). The IN to VINT capacitance
beyond one unit is 0.25 fF, with the unit now taken as an eighth of the
difference between the 450 fF and the 50 fF ranges (it was 0.10 to 0.11 fF
with the unit taken from IN's capacitance to VREF, which now also counts
IN's PMOS halves in the MID well; Design failures, bank_coupling bench). It
is positive because C1 has active neighbours on all four sides while the
outer units face dummies.

The track order puts IN on the top track beside VREF, and RSTS and the
switch midpoint MID on the bottom tracks next to the switch's NMOS halves,
with G1 between them. The first order ran RSTS beside IN and MID, which
injected -3.1 fC into IN when the reset switch opened (bank_block bench at
tt with the extracted bank, against -0.17 fC on the schematic). The present
order gives -0.81 fC. IN still meets its landing pad from metal 5 on
metal 4 beside the array, outside the top-plate outlines, far from VINT.

When the reset switch opens, M84, the PMOS dummy M92 and RSTS's wiring put
negative charge on IN, and M85 and the NMOS dummy M93 positive charge. An
earlier trim, a plate on ZTVB, was a fixed metal capacitance balanced
between ss_cold and ff_hot, and ZTVB, M85's gate and the VDD well under
M85 and M92 all carried VDD's ripple into IN. The bank is now drawn so
that nothing at VDD touches IN: M85 and M92 sit in an n-well of their own
on MID, tapped at its left end and dropped to MID's track on metal 1, and
the VDD well starts 1.4 um further on; M85's gate is DZ, an inverter (M94,
M95) run from VDDS, which M96 samples from VDD onto a 10 x 10 um MIM
capacitor right of the delay capacitor while RSTS is high, and which M98,
an hvt keeper at L = 1 um, holds near VDD between resets; ZTVB's track is
15 tracks from IN. The trim is a DZ plate on metal 4, 17.5 x 3 um, under a
widened part of IN's metal 5 bar above the array: DZ rises by VDDS at the
release and holds still while integrating, so the plate's charge follows
VDD and carries no ripple. In the extraction IN sees 0.009 fF to VDD,
7.1 fF to DZ and 1.3 fF to RSTS. M92's width, M93's length and the plate's
length were chosen on the drawn bank against the worst of five corners
(Design failures, the bank's start-level trim). The cell grew from
203.2 x 45.9 um to 229.6 x 47.1 um.

3. Amplifier
------------

Three NMOS rows with a VSS tap strip under each are followed by two PMOS
rows under one n-well. The input pair is split into single fingers in ABBA
order with a dummy at each end, the mirror alternates by finger about a
common centre, and the two cascodes are identical devices side by side.
The three MIM capacitors lie in a row above the transistors. The nulling
resistor R1 is one generator instance of eight 16.25 um segments in series,
and the reset capacitor's own resistor R2 one of four 10.75 um segments
beside it. INP and INN stay in the bottom channel, at least one row and one
channel away from OUT and the Miller capacitor, and the extraction shows no
capacitance from OUT to either input.

The power-down switches are single small devices at the ends of the existing
rows, with the EN inverter beside them. The pull-downs of NG and BOOST sit in
the cascode row, and INP has a column of its own, away from D1. The cell
grew from 67.5 x 77.2 um to 69.5 x 84.9 um with them, and to 69.5 x 87.4 um
with R1's longer segments (18.75 um). The bank's logic PMOS
are drawn at L = 0.2 um, which cuts their leakage at ff_hot.

The extracted gain at ff_hot is 0.56 dB below the schematic's. The cause is
in the models rather than the drawing: ngspice picks the model bin of a
device with several fingers by its total width, while the extraction gives
one device for each finger, and splitting the schematic's devices into
fingers gives the extracted figure.

4. Limiter
----------

The nine pfet_g5v0d10v5 devices of the VHV divider fill two rows, the other
eight high-voltage PMOS a third, the high-voltage NMOS a fourth, and the
low-voltage devices two more. MLIM and its replica MREP sit in one row
with the same diffusion orientation, MREP now at the row's left end, and
the error pair M1, M2 heads its row, so that REPS, the replica's source,
runs short tracks to the columns. REPS has 25 fF of wiring, 5.2 fF of it
to VDD, whose track and column stand between REPS and X1 of the reset
boost: beside X1 (5.5 fF) the boost's edge at each release kicked REPS and
so VGL. The first drawing gave REPS 28 fF, 11.5 fF of it to VDD, which put
the replica's source pole inside the servo's loop in reset (38.5 deg at
ff_hot). RZ, the
servo's 70 kohm zero resistor, is one res_high_po instance of six 12.5 um
segments joined on metal 1, between the rows and the hold capacitor (15 um,
0.46 pF): one end drops to VGL's track, the other reaches the top plate on
metal 3 and 4. Every high-voltage device keeps
the generator's guard ring, each high-voltage PMOS has an n-well of its own
on its body net, and every low-voltage PMOS has its own VDD n-well. DET has
one short track next to MLIM with the VSS track between it and IN, and VHV
takes the top track of its two channels. IN's wiring comes to 9.1 fF, and
DET to IN is 0.57 fF, mostly between MLIM's own fingers.

The quench trip sits at the ends of the existing rows: its input MTA beside
MA at the right end of the low-voltage row, next to the IN column, the lvt
mirror MTP1 and MTP2 and the pull-down MTQ before them, the 40 nA sink MTZ
at the end of the mirror row, and the cascode MTQC beside MDC among the
high-voltage NMOS. TA and TRIP take two tracks of the lower channel, and TQ
a track in each channel with a column of its own at the left edge, so the
cell grew from 134.1 x 76.0 um to 140.5 x 79.2 um.

The capacity figures differ between schematic and layout by up to 20% at
ss_cold for the same reason as the amplifier's gain: MNHB (W 5, nf 5, L 1)
is binned by its total width on the schematic. The schematic also stops in
an operating-point analysis alone at ss_cold ("Dsub is negative" in that
bin), while the transient benches run.

5. Bias generator
-----------------

The core pair is one NMOS row of a dummy, four fingers of M2, M1, four more
fingers of M2 and a dummy, so that M1 sits at the centroid of the eight
unit fingers of the K = 8 device. M3 and M4 share one six-finger diffusion
in the order M3 M4 M4 M3 M3 M4 with a dummy at each end, and the output
mirrors MA, MB and ML, at the mirror's 1 um finger and 4 um length, fill the
next row in the same n-well and share PG on a metal 4 column. The core
resistor stands right of the rows as 16 segments of 32.5 um (520 um, four
segments for each schematic resistor) between two dummy segments tied to
VSS. The start-up devices MSE, MS, MD and MPRE sit at the far left of the
rows with the enable devices between them and the core, and the 7 um
start-up capacitor sits above them. Every pin leaves on the left edge.

The drawn block gives 2.3% less current than its schematic at tt: the 16
segments carry 12 more resistor heads than the schematic's four resistors,
about 11 kohm, and a run with the extraction's resistor replaced by four
130 um segments gives the schematic's 195.1 nA. At ss_cold and ff_hot the
model bins of the multi-finger devices add -5% and +4%. Start-up after EN
is slower extracted (3.55 against 2.35 us at ss_cold), because PG carries
about 45 fF of wiring, half of it to VDD, and falls more slowly from VDD.
The output row has no dummies.

6. Buffer
---------

A PMOS row in the VDD well holds MPD, MTOP, MREP, MP and the EN switches,
and the mirror row above it MBOT, MCN, MREF and MOIB. The input device M1
has an n-well of its own tied to OUT at the left of the sink row (MN, MOGN,
MNR, MCR, MOBN, MEN, MFEED), some 20 um from the VDD well. The capacitor row
holds RF, CF and CC (10 um, 0.21 pF; 13.5 um slowed the reset settling
of the whole channel past 2 us at ss_cold, Design failures), and RZ stands
at the right as 16 segments of 45 um (720 um). GN and GP have short metal 4 columns inside the rows, since every
fF on GN costs about 0.3 deg of the ramp margin at ss_cold: the first
floorplan, with the capacitors at the bottom and every column at the far
right, put 33 fF on GN and gave 59.1 deg against 60; now GN carries 18.5 fF
(pm_buffer_ramp reads 60.43 deg at ss_cold on the block, against 67.75 on
its schematic). IN is a 2 um stub from M1's gate to the left edge and
carries 3.95 fF, none of it to VDD or GP. MN and MP are drawn as two single
fingers each, since at L = 0.25 um the generator staggers the gate contacts
of a two-finger device onto the middle strip. RZ and RF are split into more
pieces than the schematic's, so their contact resistance puts them about 2%
high.

7. Channel
----------

``layout/ctia_channel.tcl`` stacks the five cells in one column with their
long sides vertical, from the bottom: the limiter (turned upright, so it
sets the pitch), the amplifier, the bank (its array at the bottom), the
buffer and the bias generator. The script reads each cell's GDS, takes the
cells' ports from their LVS netlists and the nets from the channel netlist,
finds every pin from its label, and draws straight metal 4 trunks beside the
cells with metal 2 joins in the gaps between them. IN runs alone on the
innermost trunk at the right, from the limiter to the gap between the
amplifier and the bank, with VREF as its only neighbour; VINT and RSTS run on
the left, on the far side of the cells. The supplies, VHV, DET, VREF, RST,
G1, G2 and EN leave on the bottom edge and OUT on the top edge, as a column
of the later array needs.

The channel is 90.9 x 590.1 um, so the array's pitch is 90.9 um. Its
configuration ``signoff/ctia_channel.toml`` checks DRC, LVS of the whole
channel against ``build/lvs/ctia_channel.spice`` (the channel netlist
without its wire loads), and two rows on the flat extraction of the whole
channel. The row function (bench channel_function, the function bench
without the channel netlist) takes the ramp gain at OUT against 1/C of the
bank at the corner's own MIM parameters, worst of the four ranges: 2.48,
2.14 and 3.67% at tt, ss_cold and ff_hot, against 1.66, 1.46 and 2.72% for
the five extracted cells with the lumped loads. The row slope_3u_drawn
(bench channel_slope) takes the specification's 3 uA slope at OUT at ff,
1.7 V, -40 C with the low passives, where the integrator has the least
margin, worse of the frame after power-up and the frame after a 3 us
reset: 3.01%. Both from ``signoff run signoff/ctia_channel.toml`` on
commit 3a5e715 (SIGNOFF PASS), and the lumped figures from the sign-off
run on the same commit.

``make wiring`` prints the capacitance that the channel adds to each net
between cells (the channel's extraction less the five cells' own flat
extractions, ``layout/channel_wiring.py``). The table below gives it for
the channel of commit 6d70f9a, the same to 0.01 fF as on 6addda8, before
CC changed. It was not run again after the limiter grew by its quench trip
(fe8c6b8) and the amplifier by 2.5 um in height (3a5e715), which lengthen
the trunks by up to 8.9 um in a column of 590 um. Each net's capacitance
to every other net is taken as its
load, and ``netlist/channel_loads.spice`` carries these loads for the
channel netlist and the benches that wire the cells themselves.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Net
     - First estimate
     - Drawn channel
     - Where
   * - IN
     - 30 fF
     - 30.1 fF
     - 16.3 fF of it to VREF, its neighbouring trunk
   * - VINT
     - 20 fF
     - 40.0 fF
     - amplifier and bank to the buffer
   * - DET
     - 15 fF
     - 11.5 fF
     - limiter to the bottom edge
   * - OUT
     - 20 fF
     - 5.2 fF
     - buffer to the top edge
   * - RSTS
     - 5 fF
     - 66.0 fF
     - bank to the amplifier and down to the limiter
   * - IBAMP
     - 10 fF
     - 58.5 fF
     - bias at the top down to the amplifier
   * - IBBUF
     - 10 fF
     - 8.0 fF
     - bias to the buffer beside it
   * - IBLIM
     - 10 fF
     - 75.2 fF
     - bias at the top down to the limiter at the bottom

IN's coupling to VINT is 1.751 fF in the channel and 1.711 fF inside the
bank, so the channel adds 0.040 fF against the plan's 0.5 fF. The bias at
the top gives IBLIM, IBAMP and RSTS their long trunks; placing it elsewhere
was not tried.

8. Pictures
-----------

The pictures are drawn from the GDS by ``make pictures``: the limiter, the
amplifier, the bank, the bias generator, the buffer and the channel.

.. image:: layout_ctia_limiter.png
.. image:: layout_ctia_amp.png
.. image:: layout_ctia_bank.png
.. image:: layout_ctia_bias.png
.. image:: layout_ctia_buffer.png
.. image:: layout_ctia_channel.png
