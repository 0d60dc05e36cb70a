# ============================================================================
# ctia_buffer.tcl         class-AB output buffer layout, SKY130
# ============================================================================

load ctia_buffer
units internal
snap internal

# rows, channels, spines, capacitors, resistors and the default geometry
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------- device tables
# name model w l nf gate {strip nets, left to right}
# MN and MP are drawn as two single fingers each: at L = 0.25 um the
# generator staggers the gate contacts of a two-finger device, and the
# second one lands on the gate bar's level over the middle strip.
set source_row {
    {xmpd   pfet_01v8 2    2    1 VPB {VDD VPB}}
    {xmtop  pfet_01v8 2    2    3 VPB {VDD GP VDD GP}}
    {xmrep  pfet_01v8 2    2    1 VPB {VDD VBN}}
    {xmpa   pfet_01v8 3    0.25 1 GP  {VDD OUT}}
    {xmpb   pfet_01v8 3    0.25 1 GP  {OUT VDD}}
    {xmep   pfet_01v8 0.42 0.15 1 EN  {VDD ENB}}
    {xmogp  pfet_01v8 0.42 0.15 1 EN  {VDD GP}}
    {xmopb  pfet_01v8 0.42 0.15 1 EN  {VDD VPB}}
}
set mirror_row {
    {xmbot  nfet_01v8 2    2    6 IBBUF {VSS GN VSS GN VSS GN VSS}}
    {xmcn   nfet_01v8 2    1    3 VBN   {GN GP GN GP}}
    {xmref  nfet_01v8 2    2    2 IBBUF {VSS IBBUF VSS}}
    {xmoib  nfet_01v8 0.42 0.15 1 ENB   {VSS IBBUF}}
}
set input_device {
    {xm1    pfet_01v8_lvt 10 1 2 IN {OUT GN OUT}}
}
set sink_row {
    {xmna   nfet_01v8_lvt 8    0.25 1 GN    {VSS OUT}}
    {xmnb   nfet_01v8_lvt 8    0.25 1 GN    {OUT VSS}}
    {xmogn  nfet_01v8     0.42 0.15 1 ENB   {VSS GN}}
    {xmnr   nfet_01v8_lvt 8    0.25 1 NR    {VSS NR}}
    {xmcr   nfet_01v8     2    1    1 VBN   {NR VBN}}
    {xmobn  nfet_01v8     0.42 0.15 1 ENB   {VSS VBN}}
    {xmen   nfet_01v8     0.42 0.15 1 EN    {VSS ENB}}
    {xmfeed nfet_01v8     2    2    1 IBBUF {VSS VPB}}
}

# ---------------------------------------------------------------- spine columns
# Most columns stand right of the rows, over RZ. GN and GP, the two gates
# of the output stage, take short columns of their own inside the rows,
# since their wiring capacitance sets the follower's margin.
set spine_nets {ENB EN VPB VBN VDD OUT GZ IBBUF GN GP}
set spine_left 32.8
set spine {}
set index 0
foreach net [lrange $spine_nets 0 end-2] {
    dict set spine $net [expr {$spine_left + $index * $spine_step}]
    incr index
}
dict set spine GN 4.4
dict set spine GP 17.4

# ---------------------------------------------------------------- channel height ahead of drawing
proc channel_top {ybottom nets} {
    global track_step
    return [expr {$ybottom + 0.6 + [llength $nets] * $track_step}]
}

# ---------------------------------------------------------------- source row
set y 1.0
set source_base $y
set well_bottom [expr {$y - $rail_drop - 0.55}]
set y [row p $y $source_row]
rect nwell [expr {$left - 2.3}] $well_bottom [expr {$right + 0.3}] [expr {$y + 0.3}]

# VDD leaves the row on the first strip of MPD for the capacitor's column
set xs [expr {$left + 0.145}]
set yv [expr {$source_base + [lindex $source_row 0 2] - 0.16}]
via1 $xs $yv
lappend stubs [list VDD $xs $yv]

# RZ, sixteen segments of 45 um, stands on the source row's channel
# right of the rows, and both its ends drop into that channel.
set source_nets {VDD VPB OUT VBN ENB EN GP GZ}
set channel_bottom [expr {$y + 0.3}]
set cap_base [expr {[channel_top $channel_bottom $source_nets] + 1.0}]
serpentine xrz [expr {$spine_left - 0.3}] 16 45 GP GZ
set y [channel $channel_bottom $source_nets]

# ---------------------------------------------------------------- mirror row
set y [expr {$y + 1.0}]
set mirror_base $y
set y [row n $y $mirror_row]
set y [channel [expr {$y + 0.3}] {IBBUF GP VBN ENB GN}]

# ---------------------------------------------------------------- input device and sink row
# M1 sits in an n-well of its own on OUT, away from the VDD well. The row
# procedure draws its tap strip as if for VDD, and both OUT strips are
# dropped to it here, so the tap and the well are on OUT.
set y [expr {$y + 1.0}]
set sink_base $y
set well_bottom [expr {$y - $rail_drop - 0.55}]
set right_before $right
set right 0.0
set y_m1 [row p $y $input_device]
foreach strip {0 2} {
    set xs [expr {$left + 0.145 + $strip * 1.29}]
    rect m1 [expr {$xs - 0.115}] [expr {$y - $rail_drop}] [expr {$xs + 0.115}] [expr {$y + 0.1}]
}
set m1_well_right [expr {$right + 0.3}]
rect nwell [expr {$left - 2.3}] $well_bottom $m1_well_right [expr {$y_m1 + 0.3}]
set right [expr {max($right, $right_before)}]

set left [expr {$m1_well_right + 2.5}]
set y [expr {max($y_m1, [row n $y $sink_row])}]
set left 0.0

# ---------------------------------------------------------------- capacitors
# IN takes the bottom track, under M1's gate. The row's own nets come
# next, GN last, and the plates' nets lie above, so that no stub falling
# from the capacitor row meets a stub of another net rising from the row.
set sink_nets {IN NR OUT VBN ENB EN VPB IBBUF GN VDD GZ CFX}
set channel_bottom [expr {$y + 0.3}]
set cap_base [expr {[channel_top $channel_bottom $sink_nets] + 1.0}]

# RF as four segments of 15 um, over the left end of the sink row
set rf_last [serpentine xrf -1.6 4 15 GN CFX]
set x [mim xcf 10 [expr {$rf_last + 1.5}] CFX OUT]
set x [mim xcc 10 [expr {$x + 1.5}] GZ VDD]
set y [channel $channel_bottom $sink_nets]

# ---------------------------------------------------------------- supply column
# The sink row's tap reaches the mirror row's through the gap after MBOT,
# clear of the gate bars on either side.
lassign [lindex $mirror_row 0] name model w l nf
set x_vss [expr {$left + $nf * ($l + 0.29) + 0.29 + 0.3}]
set vss_bottom [expr {$mirror_base - $rail_drop}]
set vss_top    [expr {$sink_base - $rail_drop}]
rect m1 [expr {$x_vss - 0.15}] $vss_bottom [expr {$x_vss + 0.15}] $vss_top

# ---------------------------------------------------------------- spine
foreach net $spine_nets {
    if {[llength [track_ys $net]] > 1} {spine_column $net}
}

# ---------------------------------------------------------------- ports and inner nets
# IN runs on its own track out to the left edge
set y_in [track_y IN 0]
rect m3 -2.3 [expr {$y_in - 0.2}] [track_middle IN] [expr {$y_in + 0.2}]

pin VDD   m1 [expr {$left - 1.8}] [expr {$source_base - $rail_drop}] 1
pin VSS   m1 [expr {$left - 1.8}] [expr {$mirror_base - $rail_drop}] 2
pin IN    m3 -2.1 $y_in 3
pin OUT   m4 [dict get $spine OUT] [expr {[track_y OUT 0] + 1.0}] 4
pin IBBUF m3 [track_middle IBBUF] [track_y IBBUF 0] 5
pin EN    m4 [dict get $spine EN] [expr {[track_y EN 0] + 1.0}] 6

foreach net {GN GP VPB VBN} {
    inner $net m4 [dict get $spine $net] [expr {[track_y $net 0] + 0.5}]
}

select top cell
puts "ctia_buffer size [box size]"
gds write ctia_buffer.gds
quit -noprompt
