# ============================================================================
# ctia_amp.tcl            integrator amplifier layout, SKY130
# ============================================================================

load ctia_amp
units internal
snap internal

# rows, channels, spines, capacitors, resistors and the default geometry
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------- device tables
# name model w l nf gate {strip nets, left to right}
# ABBA pair between dummies, standby inverter and bias pull-downs at the far end
set input_row {
    {xd1   nfet_01v8 2    1  1 VSS  {VSS VSS}}
    {xm1a  nfet_01v8 2    1  1 INN  {D1 TAIL}}
    {xm2a  nfet_01v8 2    1  1 INP  {TAIL D2}}
    {xm2b  nfet_01v8 2    1  1 INP  {D2 TAIL}}
    {xm1b  nfet_01v8 2    1  1 INN  {TAIL D1}}
    {xd2   nfet_01v8 2    1  1 VSS  {VSS VSS}}
    {xm23  nfet_01v8 0.42 16 1 VCN  {TAIL VCN}}
    {xm29  nfet_01v8 0.42 0.15 1 EN  {VSS ENB}}
    {xm35  nfet_01v8 0.42 0.35 1 ENB {VSS NB2}}
    {xm36  nfet_01v8 0.42 0.35 1 ENB {VSS VCN}}
}
set bias_row {
    {xm6   nfet_01v8 1    2  12 IBAMP {VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS}}
    {xm5   nfet_01v8 1    2  2  IBAMP {VSS IBAMP VSS}}
    {xm7   nfet_01v8 1    2  1  IBAMP {VSS PB2}}
    {xm8   nfet_01v8 1    2  2  IBAMP {VSS NG VSS}}
}
set cascode_row {
    {xm21  nfet_01v8 2    0.5  4  VCN   {D1 XM D1 XM D1}}
    {xm22  nfet_01v8 2    0.5  4  VCN   {D2 PG D2 PG D2}}
    {xm27  nfet_01v8 0.8  2    3  BOOST {VSS TAIL VSS TAIL}}
    {xm26  nfet_01v8 1    2    1  BOOST {VSS BOOST}}
    {xm17  nfet_01v8 0.6  0.5  12 NG    {VSS OUT VSS OUT VSS OUT VSS OUT VSS OUT VSS OUT VSS}}
    {xm13  nfet_01v8 0.5  0.5  1  NB1   {VSS NB1}}
    {xm12  nfet_01v8 0.5  0.5  1  NB2   {NB1 NB2}}
    {xm15  nfet_01v8 0.5  0.5  1  NB2   {NG PG}}
    {xm20  nfet_01v8 0.42 0.15 1  RST   {VSS RSTB}}
    {xm34  nfet_01v8 0.42 0.35 1  ENB   {VSS NG}}
    {xm37  nfet_01v8 0.42 0.35 1  ENB   {VSS BOOST}}
}
# M4 and M3 alternate, both centred on xm3b; standby pull-ups after xd4
set mirror_row {
    {xd3   pfet_01v8_lvt 1 2 1 VDD {VDD VDD}}
    {xm4a  pfet_01v8_lvt 1 2 1 XM  {VDD PG}}
    {xm3a  pfet_01v8_lvt 1 2 1 XM  {VDD XM}}
    {xm4b  pfet_01v8_lvt 1 2 1 XM  {PG VDD}}
    {xm3b  pfet_01v8_lvt 1 2 1 XM  {XM VDD}}
    {xm4c  pfet_01v8_lvt 1 2 1 XM  {VDD PG}}
    {xm3c  pfet_01v8_lvt 1 2 1 XM  {VDD XM}}
    {xm4d  pfet_01v8_lvt 1 2 1 XM  {PG VDD}}
    {xm25  pfet_01v8_lvt 1 2 1 XM  {VDD BOOST}}
    {xd4   pfet_01v8_lvt 1 2 1 VDD {VDD VDD}}
    {xm30  pfet_01v8 0.42 0.35 1 EN {VDD PG}}
    {xm31  pfet_01v8 0.42 0.35 1 EN {VDD XM}}
    {xm33  pfet_01v8 0.42 0.35 1 EN {VDD PB2}}
    {xm28  pfet_01v8 0.84 0.35 1 EN {VDD ENB}}
}
set output_row {
    {xm16  pfet_01v8_lvt 0.42  1    9 PG   {VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT}}
    {xm18  pfet_01v8_lvt 2     0.35 1 RSTB {ZQ ZR}}
    {xm19  pfet_01v8     0.84  0.15 1 RST  {VDD RSTB}}
    {xm24  pfet_01v8_lvt 0.84  2    1 PB1  {VDD VCN}}
    {xm9   pfet_01v8_lvt 0.42  2    1 PB1  {VDD PB1}}
    {xm10  pfet_01v8_lvt 0.42  2    1 PB2  {PB1 PB2}}
    {xm11  pfet_01v8_lvt 0.42  2    1 PB1  {VDD NB2}}
    {xm14  pfet_01v8_lvt 0.42  2    1 PB2  {PG NG}}
    {xm32  pfet_01v8     0.42  0.35 1 EN   {VDD PB1}}
    {xm38  pfet_01v8_lvt 0.42  0.35 1 EN   {INP OUT}}
}

# ---------------------------------------------------------------- spine columns
# Metal 4 columns right of the rows join each net's tracks, except INP.
# ZP stays in the capacitor channel, between C1 and R1.
set spine_nets {D1 D2 TAIL VCN NG PB2 XM BOOST PG OUT NB2 RST RSTB ZR ZQ EN ENB INP}
set spine_left 51.0
set spine {}
set index 0
foreach net $spine_nets {
    dict set spine $net [expr {$spine_left + $index * $spine_step}]
    incr index
}

# The INP column rises from the middle of the pair's INP track to the park
# switch's track, so that no long INP track runs beside D1 in the input channel.
dict set spine INP 6.7

# ---------------------------------------------------------------- rows and channels
set y 1.0
set input_base $y
set y [row n $y $input_row]
set y [channel [expr {$y + 0.3}] {INN INP D1 D2 TAIL VCN NB2 EN ENB}]

set y [expr {$y + 1.0}]
set y [row n $y $bias_row]
set y [channel [expr {$y + 0.3}] {IBAMP TAIL PB2 NG}]

set y [expr {$y + 1.0}]
set cascode_base $y
set y [row n $y $cascode_row]
set y [channel [expr {$y + 0.3}] {VCN XM PG D1 D2 TAIL BOOST NB1 NB2 NG OUT RST RSTB ENB}]
set vss_top [expr {$cascode_base - $rail_drop}]

# n-well rows
set y [expr {$y + 1.6}]
set well_bottom [expr {$y - $rail_drop - 0.55}]
set mirror_base $y
set y [row p $y $mirror_row]
set y [channel [expr {$y + 0.3}] {XM PG BOOST PB2 EN ENB}]

set y [expr {$y + 1.2}]
set output_base $y
set y [row p $y $output_row]
set well_top [expr {$y + 0.3}]
rect nwell [expr {$left - 2.3}] $well_bottom [expr {$right + 0.3}] $well_top
set y [channel [expr {$y + 0.3}] {INP EN PB1 PB2 NB2 VCN RST RSTB ZR ZQ PG NG OUT}]

# ---------------------------------------------------------------- supply columns
set vss_bottom [expr {$input_base - $rail_drop}]
set vdd_bottom [expr {$mirror_base - $rail_drop}]
set vdd_top    [expr {$output_base - $rail_drop}]
rect m1 [expr {$left - 2.0}] $vss_bottom [expr {$left - 1.6}] $vss_top
rect m1 [expr {$left - 2.0}] $vdd_bottom [expr {$left - 1.6}] $vdd_top

# ---------------------------------------------------------------- capacitors and nulling resistor
# The MIM generator brings the bottom plate up to metal 4 on a strip at the
# right. Both plates drop on metal 4 to the channel below the row.
set cap_channel [expr {$y + 0.6}]
set cap_nets {OUT ZR ZP ZQ PG NG}
set cap_base [expr {$cap_channel + 0.6 + [llength $cap_nets] * $track_step + 1.0}]

set x 0.0
set x [mim xc2 20 $x ZR OUT]
set x [mim xc1 8.5 [expr {$x + 1.5}] ZP OUT]
set x [mim xc3 14 [expr {$x + 1.5}] PG NG]

# R1 as eight segments of 18.75 um, and R2, the reset capacitor's own
# 40 kohm, as four of 10.75 um
set rx_last [serpentine xr1 [expr {$x + 2.3}] 8 18.75 ZP PG]
serpentine xr2 [expr {$rx_last + 2.0}] 4 10.75 ZQ PG

# ---------------------------------------------------------------- capacitor channel
# The stubs come down from the row above, on metal 4 from the plates and on
# metal 2 from the resistor.
channel $cap_channel $cap_nets

# ---------------------------------------------------------------- spine
foreach net $spine_nets {spine_column $net}

# ---------------------------------------------------------------- ports and inner nets
pin VDD   m1 [expr {$left - 1.8}] [expr {($vdd_bottom + $vdd_top) / 2.0}] 1
pin VSS   m1 [expr {$left - 1.8}] [expr {($vss_bottom + $vss_top) / 2.0}] 2
pin INP   m3 [track_middle INP] [track_y INP 0] 3
pin INN   m3 [track_middle INN] [track_y INN 0] 4
pin OUT   m4 [dict get $spine OUT] [expr {[track_y OUT 0] + 1.0}] 5
pin RST   m4 [dict get $spine RST] [expr {[track_y RST 0] + 1.0}] 6
pin IBAMP m3 [track_middle IBAMP] [track_y IBAMP 0] 7
pin EN    m4 [dict get $spine EN] [expr {[track_y EN 0] + 1.0}] 8

foreach net {PG NG XM TAIL D1 D2} {
    inner $net m4 [dict get $spine $net] [expr {[track_y $net 0] + 0.5}]
}

select top cell
puts "ctia_amp size [box size]"
gds write ctia_amp.gds
quit -noprompt
