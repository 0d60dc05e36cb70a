# ============================================================================
# ctia_limiter.tcl        detector input limiter, SKY130 layout
# ============================================================================

load ctia_limiter
drc off
box values 0 0 0 0

# the shared centred wires and resistor serpentine; the primitives below
# replace rows.tcl's
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------- drawing
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# ---------------------------------------------------------------- devices
# Ring contacts go on the side away from the channel only, since contacts on
# two sides meet at the corners closer than the mcon spacing. Equal instances
# cannot share a spot, so each is drawn apart and moved once its ring size is
# known.
proc device {name type w l nf facing} {
    global placed spot
    if {$facing > 0} {set far {viagb 100 viagt 0}} else {set far {viagb 0 viagt 100}}
    incr spot 100
    box values ${spot}um 0 ${spot}um 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 1 topc 1 botc 1 viagl 0 viagr 0 {*}$far
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set placed($name,x)           [expr {($x1 + $x2) / 400.0}]
    set placed($name,y)           [expr {($y1 + $y2) / 400.0}]
    set placed($name,half_width)  [expr {$placed($name,x) - $spot}]
    set placed($name,half_height) $placed($name,y)
    foreach key {type w l nf facing} {set placed($name,$key) [set $key]}
    select clear
}

proc move_device {name x y} {
    global placed
    select cell $name
    set dx [grid [expr {$x - $placed($name,x)}]]
    set dy [grid [expr {$y - $placed($name,y)}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    set placed($name,x) [expr {$placed($name,x) + $dx}]
    set placed($name,y) [expr {$placed($name,y) + $dy}]
    select clear
}

# rows, ring edges lined up on the channel side
proc place_row {names x y_ring gap} {
    global placed terminals nudge
    foreach name $names {
        if {[info exists nudge($name)]} {set x [expr {$x + $nudge($name)}]}
        set x [expr {$x + $placed($name,half_width)}]
        move_device $name $x [expr {$y_ring - $placed($name,facing) * $placed($name,half_height)}]
        set x [expr {$x + $placed($name,half_width) + $gap}]
        lassign $terminals($name) drain gate source body
        if {$source ne $body} {set x [expr {$x + 1.0}]}
    }
    return $x
}

proc row_height {names} {
    global placed
    set height 0
    foreach name $names {set height [expr {max($height, 2.0 * $placed($name,half_height))}]}
    return $height
}

# ---------------------------------------------------------------- routing
# metal3 tracks, metal2 drops, metal4 columns
set pitch 0.8
set margin 1.6

proc channel {name y_low nets} {
    global track pitch margin
    set index 0
    foreach net $nets {
        set track($name,$net) [expr {$y_low + $margin + $pitch * $index}]
        incr index
    }
    return [expr {$y_low + 2 * $margin + $pitch * ($index - 1)}]
}

proc reach {channel net x} {
    global span
    lappend span($channel,$net) $x
}

# drop to a track
proc drop {channel net x y_from} {
    global track drops current
    set y $track($channel,$net)
    vwire metal2 $x $y_from $y 0.26
    via2 $x $y
    reach $channel $net $x
    lappend drops [list $net $x [expr {min($y, $y_from)}] [expr {max($y, $y_from)}] $current]
}

# drops of other nets too close
proc check_drops {} {
    global drops
    set count [llength $drops]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $drops $i] net x y1 y2 owner
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $drops $j] other u v1 v2 rival
            if {$net ne $other && abs($x - $u) < 0.45 && $y1 < $v2 + 0.5 && $v1 < $y2 + 0.5} {
                puts "drop clash: $net of $owner and $other of $rival at x [format %.2f $x]"
            }
        }
    }
}

# The finger pitch (L + 0.29 um) and the gate contact distance from the
# diffusion (0.275 um, 0.32 um on PMOS) are the generator's own.
proc wire_device {name channel} {
    global placed terminals current
    set current $name
    lassign $terminals($name) drain gate source body
    set x_center    $placed($name,x)
    set y_center    $placed($name,y)
    set half_width  $placed($name,half_width)
    set half_height $placed($name,half_height)
    set w           $placed($name,w)
    set nf          $placed($name,nf)
    set facing      $placed($name,facing)
    set pitch       [expr {$placed($name,l) + 0.29}]
    if {[string match p* $placed($name,type)]} {set reach 0.32} else {set reach 0.275}
    set y_ring  [expr {$y_center + $facing * $half_height}]
    set y_far   [expr {$y_center - $facing * $half_height}]
    set y_bar   [expr {$y_ring + $facing * 0.3}]
    set y_entry [expr {$y_ring + $facing * 0.9}]
    set x_gate  [expr {$x_center + (0.5 - $nf / 2.0) * $pitch}]

    # gate, with the far contacts strapped too so that no short pad is
    # left below the metal1 minimum area
    set x_last [expr {$x_center + ($nf - 0.5 - $nf / 2.0) * $pitch}]
    foreach side {1 -1} {
        set y_gate [expr {$y_center + $side * $facing * ($w / 2.0 + $reach)}]
        hwire metal1 $y_gate [expr {$x_gate - 0.085}] [expr {$x_last + 0.085}] 0.23
    }
    set y_gate [expr {$y_center + $facing * ($w / 2.0 + $reach)}]
    vwire metal1 $x_gate $y_gate $y_entry 0.23
    via1 $x_gate $y_entry
    drop $channel $gate $x_gate $y_entry

    # drain fingers
    set x_drain [expr {$x_gate + 0.6}]
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [expr {$x_center + ($k - $nf / 2.0) * $pitch}]
        set y [expr {$y_center + $facing * ($w / 2.0 - 0.18)}]
        via1 $x $y
        vwire metal2 $x $y $y_bar 0.26
        set x_drain [expr {max($x_drain, $x)}]
    }
    hwire metal2 $y_bar [expr {$x_center + (1 - $nf / 2.0) * $pitch}] $x_drain 0.26
    drop $channel $drain $x_drain $y_bar

    # source fingers, to the ring or to a riser
    set x_source [expr {$x_center + $half_width + 0.8}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {$x_center + ($k - $nf / 2.0) * $pitch}]
        set y [expr {$y_center - $facing * ($w / 2.0 - 0.18)}]
        via1 $x $y
        vwire metal2 $x $y $y_far 0.26
        if {$source eq $body} {via1 $x $y_far}
    }
    if {$source ne $body} {
        hwire metal2 $y_far [expr {$x_center - $nf / 2.0 * $pitch}] $x_source 0.26
        drop $channel $source $x_source $y_far
    }

    # body, from the far side of the ring along its left side
    set x_body [expr {$x_center - $half_width}]
    vwire metal1 $x_body $y_far $y_entry 0.23
    via1 $x_body $y_entry
    drop $channel $body $x_body $y_entry
}

# column between two channels
proc column {net x channel_a channel_b} {
    global track
    set y_a $track($channel_a,$net)
    set y_b $track($channel_b,$net)
    vwire metal4 $x $y_a $y_b 0.33
    via3 $x $y_a
    via3 $x $y_b
    reach $channel_a $net $x
    reach $channel_b $net $x
}

proc draw_tracks {} {
    global track span
    foreach key [array names span] {
        set xs [lsort -real $span($key)]
        hwire metal3 $track($key) [lindex $xs 0] [lindex $xs end] 0.33
    }
}

# labels on a stub clear of vias
proc tag {net channel} {
    global track span
    set x [lindex [lsort -real $span($channel,$net)] 0]
    set y $track($channel,$net)
    hwire metal3 $y [expr {$x - 1.0}] $x 0.33
    rect metal3 [expr {$x - 1.0}] [expr {$y - 0.165}] [expr {$x - 0.7}] [expr {$y + 0.165}]
    label $net center metal3
}

proc pin {net channel index} {
    tag $net $channel
    port make $index
}

# ---------------------------------------------------------------- terminals
# drain gate source body
array set terminals {
    MS1    {S1 S1 VHV VHV}
    MS2    {S2 S2 S1 S1}
    MS3    {GC GC S2 S2}
    MS4    {S4 S4 GC GC}
    MS5    {S5 S5 S4 S4}
    MS6    {S6 S6 S5 S5}
    MS7    {S7 S7 S6 S6}
    MS8    {S8 S8 S7 S7}
    MS9    {GOFF GOFF S8 S8}
    MPD    {PG PG VHV VHV}
    MPU    {PU PG VHV VHV}
    MPUC1  {PU2 S4 PU PU}
    MPUC2  {VGL S6 PU2 PU2}
    MPT    {PTA PG VHV VHV}
    MPT2   {PT PG PTA VHV}
    MPTC1  {PT2 S4 PT PT}
    MPTC2  {TN S6 PT2 PT2}
    MOD    {GOFF GOFF VSS VSS}
    MOFF   {VGL GOFF VSS VSS}
    MOFF2  {VGL ENB VSS VSS}
    MDS    {VGL VGL D1 VSS}
    MDC    {VGL VGL D3 VSS}
    MNC2   {PG GC X2 VSS}
    MST    {PG VDD X2 VSS}
    MNC1   {X2 VDD X1 VSS}
    MREP   {VDD VGL REPS VSS}
    MLIM   {DET VGL IN VSS}
    MEN    {GOFF EN VSS VSS}
    MIN    {ENB EN VSS VSS}
    MIP    {ENB EN VDD VDD}
    MTD    {TN TN VSS VSS}
    MTT    {TS TN VSS VSS}
    M1     {D1 REPS TS VSS}
    M2     {VDD VREF TS VSS}
    MA     {D3 IN TC VSS}
    MTA    {TA IN TC VSS}
    MTP1   {TA TA VDD VDD}
    MTP2   {TRIP TA VDD VDD}
    MTZ    {TRIP IBLIM VSS VSS}
    MTQ    {TQ TRIP VSS VSS}
    MTQC   {VGL VDD TQ VSS}
    MB     {VDD VREF TC VSS}
    MRP    {RSTB RST VDD VDD}
    MRN    {RSTB RST VSS VSS}
    MBP1   {BP ENB VDD VDD}
    MBP2   {NBB RSTB BP VDD}
    MNB    {IBLIM IBLIM VSS VSS}
    MNBOFF {IBLIM ENB VSS VSS}
    MNS    {REPS IBLIM VSS VSS}
    MNC    {TC IBLIM VSS VSS}
    MNH    {X1 IBLIM VSS VSS}
    MNBB   {NBB NBB VSS VSS}
    MBN    {NBB RSTB VSS VSS}
    MNHB   {X1 NBB VSS VSS}
}

# ---------------------------------------------------------------- placement
# name type finger_width length fingers facing (1 up, -1 down)
set rows {
    R1 {
        {MS1 pfet_g5v0d10v5 0.42 20 1 -1}
        {MS2 pfet_g5v0d10v5 0.42 20 1 -1}
        {MS3 pfet_g5v0d10v5 0.42 20 1 -1}
        {MS4 pfet_g5v0d10v5 0.42 20 1 -1}
        {MS5 pfet_g5v0d10v5 0.42 20 1 -1}
    }
    R2 {
        {MS9 pfet_g5v0d10v5 0.42 20 1 1}
        {MS8 pfet_g5v0d10v5 0.42 20 1 1}
        {MS7 pfet_g5v0d10v5 0.42 20 1 1}
        {MS6 pfet_g5v0d10v5 0.42 20 1 1}
    }
    R3 {
        {MPD   pfet_g5v0d10v5 1 8 1 -1}
        {MPU   pfet_g5v0d10v5 1 8 1 -1}
        {MPUC1 pfet_g5v0d10v5 1 1 1 -1}
        {MPUC2 pfet_g5v0d10v5 1 1 1 -1}
        {MPT   pfet_g5v0d10v5 1 8 1 -1}
        {MPT2  pfet_g5v0d10v5 1 8 1 -1}
        {MPTC1 pfet_g5v0d10v5 1 1 1 -1}
        {MPTC2 pfet_g5v0d10v5 1 1 1 -1}
    }
    R4 {
        {MREP  nfet_g5v0d10v5 0.42 8   1 1}
        {MOD   nfet_g5v0d10v5 0.42 0.5 1 1}
        {MOFF  nfet_g5v0d10v5 2.1  0.5 2 1}
        {MOFF2 nfet_g5v0d10v5 1    0.5 1 1}
        {MDS   nfet_g5v0d10v5 2    0.5 1 1}
        {MDC   nfet_g5v0d10v5 1    0.5 1 1}
        {MTQC  nfet_g5v0d10v5 1    0.5 1 1}
        {MNC2  nfet_g5v0d10v5 1    1   1 1}
        {MST   nfet_g5v0d10v5 0.42 1   1 1}
        {MNC1  nfet_g5v0d10v5 1    1   1 1}
        {MLIM  nfet_g5v0d10v5 2.5  0.5 2 1}
    }
    R5 {
        {M1   nfet_01v8 2    1    1 -1}
        {M2   nfet_01v8 2    1    1 -1}
        {MTT  nfet_01v8 0.55 0.5  4 -1}
        {MTD  nfet_01v8 0.55 0.5  1 -1}
        {MEN  nfet_01v8 0.42 0.15 1 -1}
        {MIN  nfet_01v8 0.42 0.15 1 -1}
        {MIP  pfet_01v8 0.42 0.15 1 -1}
        {MB   nfet_01v8 3    2    8 -1}
        {MRP  pfet_01v8 0.42 0.15 1 -1}
        {MRN  nfet_01v8 0.42 0.15 1 -1}
        {MBP1 pfet_01v8 0.42 0.15 1 -1}
        {MBP2 pfet_01v8 0.42 5    1 -1}
        {MTP1 pfet_01v8_lvt 0.42 1    1 -1}
        {MTP2 pfet_01v8_lvt 0.42 1    4 -1}
        {MTQ  nfet_01v8 0.42 0.15 1 -1}
        {MA   nfet_01v8 0.5  2    1 -1}
        {MTA  nfet_01v8 0.5  2    1 -1}
    }
    R6 {
        {MNB    nfet_01v8 1    2   10 1}
        {MNBOFF nfet_01v8 0.42 0.5 1  1}
        {MNS    nfet_01v8 1    2   2  1}
        {MNC    nfet_01v8 1    2   3  1}
        {MNH    nfet_01v8 1    2   1  1}
        {MNBB   nfet_01v8 1    1   8  1}
        {MBN    nfet_01v8 0.42 0.15 1 1}
        {MNHB   nfet_01v8 1    1   5  1}
        {MTZ    nfet_01v8 1    2   4  1}
    }
}

set spot 1000
foreach {row devices} $rows {
    set members($row) {}
    foreach device $devices {
        device {*}$device
        lappend members($row) [lindex $device 0]
    }
}

# ---------------------------------------------------------------- channels
set ch3_nets {VSS REPS IBLIM NBB X1 TC VDD TS D1 D3 VREF ENB EN RST RSTB BP TN GOFF TA TRIP TQ IN}
set ch2_nets {DET VSS IN GOFF REPS VDD X1 X2 GC D1 D3 TQ ENB VGL TN S6 S4 PT2 PT PTA PU2 PU PG VHV}
set ch1_nets {GOFF S8 S7 S6 S5 S4 GC S2 S1 VHV}

set y6 0.0
set y5 [channel ch3 $y6 $ch3_nets]
set y4 [expr {$y5 + [row_height $members(R5)] + 4.0 + [row_height $members(R4)]}]
set y3 [channel ch2 $y4 $ch2_nets]
set y2 [expr {$y3 + [row_height $members(R3)] + 3.0 + [row_height $members(R2)]}]
set y1 [channel ch1 $y2 $ch1_nets]

# Extra room before a device moves its drops clear of those of the facing
# row, or its n-well clear of the one before.
array set nudge {M2 0.5 MB 1.0 MBP2 0.8 MREP 1.0 MNC1 0.8 MIN 0.8 MST 0.8 MTP2 0.8 MTZ 0.6}

set x0 0.0
place_row $members(R6) $x0 $y6 1.2
set x_in [place_row $members(R5) $x0 $y5 1.2]
set x_in [expr {max($x_in, [place_row $members(R4) $x0 $y4 1.6])}]
set x_end [expr {max($x_in, [place_row $members(R3) $x0 $y3 3.0])}]
place_row $members(R2) $x0 $y2 3.0
place_row $members(R1) $x0 $y1 3.0

# ---------------------------------------------------------------- wiring
foreach name $members(R1) {wire_device $name ch1}
foreach name $members(R2) {wire_device $name ch1}
foreach name $members(R3) {wire_device $name ch2}
foreach name $members(R4) {wire_device $name ch2}
foreach name $members(R5) {wire_device $name ch3}
foreach name $members(R6) {wire_device $name ch3}

# Columns stand at the left edge, but IN takes its own at the right end of
# the rows, next to MLIM and MA, to keep the summing node short.
set current column
set x -1.5
foreach net {VHV GC S4 S6 GOFF} {
    column $net $x ch1 ch2
    set x [expr {$x - 0.9}]
}
foreach net {TN GOFF VSS ENB D1 D3 TQ REPS VDD X1} {
    column $net $x ch2 ch3
    set x [expr {$x - 0.9}]
}
column IN $x_in ch2 ch3

# ---------------------------------------------------------------- hold capacitor
# RZ, 70 kohm of res_high_po as six 12.5 um segments joined on metal 1,
# stands between the rows and the capacitor: one end drops to VGL's track,
# the other reaches the top plate on metal 3 and 4. The VSS track of ch2 runs
# into the bottom plate.
set x_res [expr {$x_end + 6.0}]
set y_vgl $track(ch2,VGL)
set rz_length 12.5
set rz_segments 6
lassign [resistor_serpentine XRZ $x_res [expr {$y_vgl - 2.0}] $rz_segments $rz_length] rz_x0 rz_x1 rz_top rz_bottom
set rz_end [expr {$rz_bottom - 0.7}]
via1 $rz_x0 $rz_end
vwire metal2 $rz_x0 $rz_end $y_vgl 0.26
via2 $rz_x0 $y_vgl
reach ch2 VGL $rz_x0
via1 $rz_x1 $rz_end
set y_top_plate [expr {$y_vgl + 1.2}]
vwire metal2 $rz_x1 $rz_end $y_top_plate 0.26
via2 $rz_x1 $y_top_plate

set x_cap [expr {$rz_x1 + 5.0}]
set y_cap [expr {$track(ch2,VSS) - 1.0}]
box values ${x_cap}um ${y_cap}um ${x_cap}um ${y_cap}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCH w 15 l 15
reach ch2 VSS [expr {$x_cap + 0.5}]
hwire metal3 $y_top_plate $rz_x1 [expr {$x_cap - 2.5}] 0.33
via3 [expr {$x_cap - 2.5}] $y_top_plate
hwire metal4 $y_top_plate [expr {$x_cap - 2.5}] [expr {$x_cap + 2.0}] 0.33

draw_tracks
check_drops

# ---------------------------------------------------------------- labels
set index 1
foreach {net channel} {VDD ch3 VSS ch3 VHV ch1 EN ch3 RST ch3 VREF ch3 DET ch2 IN ch2 IBLIM ch3} {
    pin $net $channel $index
    incr index
}
foreach {net channel} {VGL ch2 REPS ch2 PG ch2 GOFF ch2 TS ch3} {
    tag $net $channel
}

select top cell
lassign [box size] width height
puts "ctia_limiter size [expr {$width / 200.0}] by [expr {$height / 200.0}] um"
gds write ctia_limiter.gds
quit -noprompt
