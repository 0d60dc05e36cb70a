# ============================================================================
# ctia_bias.tcl           bias generator layout, SKY130
# ============================================================================

load ctia_bias
units internal
snap internal

# rows, channels, spines, capacitors, resistors and the default geometry
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------- device tables
# name model w l nf gate {strip nets, left to right}
# start-up and enable switches at the left, core pair between dummies at the
# right, M1 in the middle of the eight M2 fingers
set core_row {
    {xmse   nfet_01v8 0.42 0.5 1 EN   {SM NG}}
    {xms    nfet_01v8 0.42 0.5 1 SX   {PG SM}}
    {xmd    nfet_01v8 1    2   1 NG   {VSS SX}}
    {xmoffn nfet_01v8 1    0.5 1 ENB  {VSS NG}}
    {xmin   nfet_01v8 0.5  0.5 1 EN   {VSS ENB}}
    {xd1    nfet_01v8 1    2   1 VSS  {VSS VSS}}
    {xm2a   nfet_01v8 1    2   4 NG   {SR PG SR PG SR}}
    {xm1    nfet_01v8 1    2   1 NG   {NG VSS}}
    {xm2b   nfet_01v8 1    2   4 NG   {SR PG SR PG SR}}
    {xd2    nfet_01v8 1    2   1 VSS  {VSS VSS}}
}
# M3 and M4 share one diffusion as M3 M4 M4 M3 M3 M4, sources between them
set mirror_row {
    {xmpre  pfet_01v8 0.42 0.5 1 EN   {VDD SX}}
    {xmip   pfet_01v8 1    0.5 1 EN   {VDD ENB}}
    {xmoffp pfet_01v8 1    0.5 1 EN   {VDD PG}}
    {xd3    pfet_01v8 1    4   1 VDD  {VDD VDD}}
    {xm34   pfet_01v8 1    4   6 PG   {PG VDD NG VDD PG VDD NG}}
    {xd4    pfet_01v8 1    4   1 VDD  {VDD VDD}}
}
set output_row {
    {xma    pfet_01v8 1    4   4 PG   {VDD IBAMP VDD IBAMP VDD}}
    {xmb    pfet_01v8 1    4   4 PG   {VDD IBBUF VDD IBBUF VDD}}
    {xml    pfet_01v8 1    4   2 PG   {VDD IBLIM VDD}}
}

# ---------------------------------------------------------------- core resistor
# 520 um of res_high_po as 16 segments joined on metal 1, from SR at the
# left to VSS at the right, between two dummy segments shorted to VSS.
# Both ends and the dummies land on the bottom heads.
proc core_resistor {name x y segments length} {
    lassign [resistor_serpentine $name $x $y $segments $length 1] x_first x_last y_top y_bottom
    set x_dummy [expr {$x_first - 0.83}]
    set x_end   [expr {$x_last + 0.83}]
    set y_low   [expr {$y_bottom - 0.98}]

    # dummies shorted head to head, and with the VSS end onto a bar below
    set y_bar [expr {$y_low - 0.45}]
    foreach xd [list $x_dummy $x_end] {
        rect m1 [expr {$xd - 0.125}] $y_bar [expr {$xd + 0.125}] [expr {$y_top + 1.0}]
    }
    rect m1 [expr {$x_last - 0.125}] $y_bar [expr {$x_last + 0.125}] $y_bottom
    rect m1 [expr {$x_dummy - 0.125}] [expr {$y_bar - 0.2}] [expr {$x_end + 0.125}] [expr {$y_bar + 0.2}]

    # SR end up on metal 2
    set y_via [expr {$y_low + 0.28}]
    via1 $x_first $y_via
    return [list $x_first $y_via $x_dummy]
}

# ---------------------------------------------------------------- rows and channels
set y 1.0
set core_base $y
set y [row n $y $core_row]
set core_end $right

# metal 4 columns, SX rising into the start-up capacitor's top plate
set cap_x -1.3
set spine [dict create SX [expr {$cap_x + 1.2}] EN 1.6 ENB 2.6 PG 30.0 NG 31.0]

# SR runs on along its track to the resistor, placed right of the rows
set resistor_x [expr {$core_end + 2.5}]
set resistor_y 0.7
lassign [core_resistor xr1 $resistor_x $resistor_y 16 32.5] sr_x sr_y dummy_x
dict set spine SR $sr_x

set y [channel [expr {$y + 0.3}] {SR PG NG SM SX EN ENB}]
set sr_track [track_y SR 0]
rect m2 [expr {$sr_x - 0.1}] $sr_y [expr {$sr_x + 0.1}] $sr_track
via2 $sr_x $sr_track
set vss_y [expr {$core_base - $rail_drop}]
rect m1 [expr {$core_end - 0.2}] [expr {$vss_y - 0.185}] $dummy_x [expr {$vss_y + 0.185}]

# n-well rows
set y [expr {$y + 1.6}]
set well_bottom [expr {$y - $rail_drop - 0.55}]
set mirror_base $y
set y [row p $y $mirror_row]
set y [channel [expr {$y + 0.3}] {PG NG SX EN ENB}]

set y [expr {$y + 1.2}]
set output_base $y
set y [row p $y $output_row]
set well_top [expr {$y + 0.3}]
rect nwell [expr {$left - 2.3}] $well_bottom [expr {$right + 0.3}] $well_top
set y [channel [expr {$y + 0.3}] {PG IBAMP IBBUF IBLIM}]

# ---------------------------------------------------------------- start-up capacitor
# The bottom plate reaches the VDD column on a metal 3 tab left of the
# plate, and the SX spine runs up into the top plate.
set cap_base [expr {$y + 0.5}]
set cap_size 7
box [grid $cap_x]um [grid $cap_base]um [grid $cap_x]um [grid $cap_base]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs w $cap_size l $cap_size
set cap_tab_y [expr {$cap_base + 1.5}]
rect m3 [expr {$left - 2.0}] [expr {$cap_tab_y - 0.3}] [expr {$cap_x + 0.2}] [expr {$cap_tab_y + 0.3}]

# ---------------------------------------------------------------- supply columns
set vdd_low [expr {$mirror_base - $rail_drop}]
set vdd_top [expr {$output_base - $rail_drop}]
rect m1 [expr {$left - 2.0}] [expr {$vdd_low - 0.185}] [expr {$left - 1.6}] [expr {$cap_tab_y + 0.2}]
via1 [expr {$left - 1.8}] $cap_tab_y
via2 [expr {$left - 1.8}] $cap_tab_y

# ---------------------------------------------------------------- spines
spine_column SX [expr {$cap_base + 0.8}]
foreach net {EN ENB PG NG} {spine_column $net}

# ---------------------------------------------------------------- ports and inner nets
pin VDD   m1 [expr {$left - 1.8}] [expr {($vdd_low + $vdd_top) / 2.0}] 1
pin VSS   m1 [expr {$left - 1.8}] $vss_y 2

# EN and the mirror outputs leave on their tracks at the left edge
set edge [expr {$left - 2.0}]
set index 3
foreach net {EN IBAMP IBBUF IBLIM} {
    set yt [track_y $net 0]
    rect m3 $edge [expr {$yt - 0.2}] [track_middle $net] [expr {$yt + 0.2}]
    pin $net m3 [expr {$edge + 0.1}] $yt $index
    incr index
}

foreach net {PG NG} {
    inner $net m4 [dict get $spine $net] [expr {[track_y $net 0] + 0.5}]
}
inner SR m2 $sr_x [expr {$sr_y + 1.0}]
inner SX m4 [dict get $spine SX] [expr {[track_y SX 0] + 0.5}]

select top cell
lassign [box values] x1 y1 x2 y2
puts "ctia_bias size [expr {($x2 - $x1) / 200.0}] by [expr {($y2 - $y1) / 200.0}] um"
gds write ctia_bias.gds
quit -noprompt
