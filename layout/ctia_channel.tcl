# ============================================================================
# ctia_channel.tcl        channel of five cells and the nets between them
# ============================================================================

drc off
gds readonly true
gds noduplicates true
load ctia_channel
units internal
snap internal

# rect, square, centred wires, via1 to via3
set here [file dirname [file normalize [info script]]]
source [file join $here rows.tcl]
set root [file dirname $here]

# ---------------------------------------------------------------- plan
# Cells from the bottom edge up, with the orientation each is placed in
# (Magic's names: 90 and 270 turn clockwise and anticlockwise, h mirrors x,
# 90v swaps x and y). Every cell stands with its long side vertical, so the
# limiter sets the pitch. The limiter's tracks then leave at the bottom
# edge, and the amplifier's inputs and the bank's IN face the IN column on
# the right, while VINT and RSTS leave the amplifier and the bank on the left.
set column {
    ctia_limiter 270
    ctia_amp     180
    ctia_bank    90v
    ctia_buffer  v
    ctia_bias    0
}

# Exits, in the cell's own frame: where each port's metal leaves the cell
# from its label, and on which layer. A layer above the label's gets a via
# stack at the label, except where the cell already joins the two (joined).
set exits {
    ctia_limiter IN               {down  m4}
    ctia_limiter *                {left  m3}
    ctia_amp     {VDD VSS}        {left  m1}
    ctia_amp     INP              {left  m3 joined}
    ctia_amp     {INN IBAMP}      {left  m3}
    ctia_amp     {OUT RST EN}     {down  m4}
    ctia_bank    IN               {left  m5 joined}
    ctia_bank    VDD              {up    m1}
    ctia_bank    VSS              {down  m1}
    ctia_bank    *                {down  m4}
    ctia_buffer  {VDD VSS}        {left  m1}
    ctia_buffer  {IN IBBUF}       {left  m3}
    ctia_buffer  {OUT EN}         {down  m4}
    ctia_bias    {VDD VSS}        {left  m1}
    ctia_bias    *                {left  m3}
}

# Column order of the trunks, from the cells outwards. IN has the right
# side to itself but for the quiet nets that the amplifier's inputs bring.
set order(right) {IN VREF VSS VDD IBAMP IBLIM IBBUF EN RSTS}
set order(left)  {VINT RSTS EN VREF VSS VDD RST G1 G2 IBBUF IBAMP IBLIM OUT}

set bottom_pins {VDD VSS VHV DET VREF RST G1 G2 EN}
set top_pins    {OUT}
set port_order  {VDD VSS VHV DET VREF RST G1 G2 EN OUT}

# ---------------------------------------------------------------- geometry
set land        1.0
set trunk_first 2.0
set trunk_step  0.8
set conn_first  1.5
set conn_step   1.0
set conn_margin 1.5
set width(m1) 0.3
set width(m2) 0.3
set width(m3) 0.3
set width(m4) 0.3
set width(m5) 1.6
set trunk_width 0.4
set conn_width  0.4

# ---------------------------------------------------------------- drawing
proc via4 {x y} {
    square m4 $x $y 1.18
    square m5 $x $y 1.6
    square via4 $x $y 1.18
}

proc level {layer} {
    return [string index $layer end]
}

# vias between two metal levels at one point, with the levels between
# them padded to their minimum area
proc stack {x y from to} {
    set low  [expr {min([level $from], [level $to])}]
    set high [expr {max([level $from], [level $to])}]
    for {set index $low} {$index < $high} {incr index} {
        via$index $x $y
        if {$index > $low && $index < 4} {square m$index $x $y 0.5}
    }
}

# ---------------------------------------------------------------- orientations
proc turn {orient x y} {
    switch -- $orient {
        0    {return [list $x $y]}
        90   {return [list $y [expr {-$x}]]}
        180  {return [list [expr {-$x}] [expr {-$y}]]}
        270  {return [list [expr {-$y}] $x]}
        h    {return [list [expr {-$x}] $y]}
        v    {return [list $x [expr {-$y}]]}
        90h  {return [list [expr {-$y}] [expr {-$x}]]}
        90v  {return [list $y $x]}
    }
    error "unknown orientation $orient"
}

proc heading {direction} {
    return [dict get {left {-1 0} right {1 0} up {0 1} down {0 -1}} $direction]
}

# ---------------------------------------------------------------- netlists
proc lines_of {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return [split [string map {"\n+" " "} $text] "\n"]
}

# channel instances: cell -> nets in port order
foreach line [lines_of [file join $root netlist ctia_channel.spice]] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase x* [lindex $words 0]]} {
        set nets([lindex $words end]) [lrange $words 1 end-1]
    }
}

# cell ports, from the commented subckt line of each LVS netlist
proc cell_ports {cell} {
    global root
    foreach line [lines_of [file join $root build lvs $cell.spice]] {
        if {[regexp -nocase {^\*\*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "no ports of $cell"
}

proc exit_of {cell port} {
    global exits
    foreach {name ports spec} $exits {
        if {$name eq $cell && ($ports eq "*" || [lsearch -exact $ports $port] >= 0)} {
            return $spec
        }
    }
    error "no exit for $cell $port"
}

# ---------------------------------------------------------------- cells and labels
box values 0 0 0 0
box size 1um 1um
set scale [lindex [box values] 2]

set placed {}
foreach {cell orient} $column {
    set gds [file join [pwd] $cell.gds]
    if {![file exists $gds]} {
        puts "ctia_channel: $cell.gds missing, cell left out"
        continue
    }
    gds read $gds
    lappend placed $cell
}

foreach cell $placed {
    load $cell
    select top cell
    set own_box($cell) [lmap value [box values] {expr {$value / double($scale)}}]
    set ports($cell) [cell_ports $cell]
    foreach port $ports($cell) {
        box values 0 0 0 0
        catch {findlabel $port}
        lassign [box values] x1 y1 x2 y2
        select clear
        select area labels
        set found [lsearch -exact [setlabel text] $port]
        if {$found < 0} {error "$cell has no label $port"}
        set layer [lindex [setlabel layer] [expr {$found / 2}]]
        # A point label's centre falls between grid points, where a via
        # would lose its cut.
        set label($cell,$port) [list [grid [expr {($x1 + $x2) / 2.0 / $scale}]] [grid [expr {($y1 + $y2) / 2.0 / $scale}]] \
            [string map {metal m} $layer]]
        select clear
    }
}

load ctia_channel
box values 0 0 0 0

# ---------------------------------------------------------------- exits in the channel's frame
proc turned_box {cell orient} {
    global own_box
    lassign $own_box($cell) x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] a b
    lassign [turn $orient $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

foreach {cell orient} $column {set orientation($cell) $orient}

# Cells stand with their right edges on x = 0, so that IN's column on the
# right hugs every cell; x is known before the heights of the gaps.
set count [llength $placed]
set cells_left 0.0
set index 0
foreach cell $placed {
    lassign [turned_box $cell $orientation($cell)] x1 y1 x2 y2
    set shift_x($cell) [expr {-$x2}]
    set cell_left($cell) [expr {$x1 - $x2}]
    set cell_height($cell) [expr {$y2 - $y1}]
    set cell_low($cell) $y1
    set position($cell) $index
    set cells_left [expr {min($cells_left, $cell_left($cell))}]
    incr index
}
set middle [expr {$cells_left / 2.0}]

# way of each exit in the channel, and its x
set exit_list {}
foreach cell $placed {
    foreach port $ports($cell) net $nets($cell) {
        lassign $label($cell,$port) x y layer
        lassign [exit_of $cell $port] direction exit_layer joined
        lassign [turn $orientation($cell) {*}[heading $direction]] dx dy
        set way [expr {$dx < 0 ? "left" : ($dx > 0 ? "right" : ($dy > 0 ? "up" : "down"))}]
        lassign [turn $orientation($cell) $x $y] tx ty
        set route($cell,$port) [list $net $way $layer $exit_layer $joined [expr {$shift_x($cell) + $tx}]]
        lappend exit_list [list $cell $port $net $way]
    }
}

set first_cell [lindex $placed 0]
set last_cell  [lindex $placed end]

proc at_edge {cell net way} {
    global first_cell last_cell bottom_pins top_pins
    return [expr {($way eq "down" && $cell eq $first_cell && $net in $bottom_pins) ||
                  ($way eq "up" && $cell eq $last_cell && $net in $top_pins)}]
}

# ---------------------------------------------------------------- trunk sides
# Horizontal exits set a net's trunks. A vertical exit joins the trunk on
# its own side of the column, or the other one; a net with no trunk gets
# one on the exit's side, unless the exit is the net's only one and ends
# at its edge.
foreach side {left right} {set trunks($side) {}}
proc add_trunk {side net} {
    global trunks
    if {[lsearch -exact $trunks($side) $net] < 0} {lappend trunks($side) $net}
}
proc has_trunk {side net} {
    global trunks
    return [expr {[lsearch -exact $trunks($side) $net] >= 0}]
}

foreach entry $exit_list {
    lassign $entry cell port net way
    if {$way in {left right}} {add_trunk $way $net}
}
foreach entry $exit_list {
    lassign $entry cell port net way
    if {$way ni {up down}} continue
    set x [lindex $route($cell,$port) 5]
    set near [expr {$x > $middle ? "right" : "left"}]
    set far  [expr {$near eq "right" ? "left" : "right"}]
    set users 0
    foreach other $exit_list {
        if {[lindex $other 2] eq $net} {incr users}
    }
    if {[has_trunk $near $net]} {
        set join_side($cell,$port) $near
    } elseif {[has_trunk $far $net]} {
        set join_side($cell,$port) $far
    } elseif {[at_edge $cell $net $way] && $users == 1} {
        set join_side($cell,$port) ""
    } else {
        add_trunk $near $net
        set join_side($cell,$port) $near
    }
}

# pins that no end cell brings to their edge leave on a trunk
foreach net [concat $bottom_pins $top_pins] {
    set anchored 0
    foreach entry $exit_list {
        lassign $entry cell port other way
        if {$other eq $net && [at_edge $cell $net $way]} {set anchored 1}
    }
    if {$anchored} continue
    if {[has_trunk left $net]} {
        set pin_side($net) left
    } elseif {[has_trunk right $net]} {
        set pin_side($net) right
    } else {
        puts "ctia_channel: no cell brings $net"
    }
}

# ---------------------------------------------------------------- bridges
# A net with trunks on both sides is joined across the column in the gap
# that lengthens its trunks least, the lowest of equals. Places count in
# cells: cell k spans k to k + 1, gap k lies at k.
proc extension {place low high} {
    return [expr {max(0.0, $low - $place, $place - $high)}]
}
foreach net $trunks(left) {
    if {![has_trunk right $net]} continue
    foreach s {left right} {
        set lowest($s) 1e9
        set highest($s) -1e9
    }
    foreach entry $exit_list {
        lassign $entry cell port other way
        if {$other ne $net} continue
        if {$way in {left right}} {
            set s $way
            set place [expr {$position($cell) + 0.5}]
        } else {
            set s $join_side($cell,$port)
            set place [expr {$way eq "down" ? $position($cell) : $position($cell) + 1}]
        }
        set lowest($s) [expr {min($lowest($s), $place)}]
        set highest($s) [expr {max($highest($s), $place)}]
    }
    set best 0
    set best_cost 1e9
    for {set gap 0} {$gap <= $count} {incr gap} {
        set cost [expr {[extension $gap $lowest(left) $highest(left)] + [extension $gap $lowest(right) $highest(right)]}]
        if {$cost < $best_cost - 1e-9} {
            set best $gap
            set best_cost $cost
        }
    }
    set bridge($net) $best
}

# ---------------------------------------------------------------- gaps
# Gap 0 is the strip below the first cell, gap k the one above cell k.
for {set gap 0} {$gap <= $count} {incr gap} {set connectors($gap) {}}
foreach entry $exit_list {
    lassign $entry cell port net way
    if {$way eq "down"} {
        lappend connectors($position($cell)) [list $cell $port]
    } elseif {$way eq "up"} {
        lappend connectors([expr {$position($cell) + 1}]) [list $cell $port]
    }
}
foreach net [array names bridge] {
    lappend connectors($bridge($net)) [list bridge $net]
}

proc gap_height {gap} {
    global connectors conn_first conn_step conn_margin
    return [expr {$conn_first + (max(1, [llength $connectors($gap)]) - 1) * $conn_step + $conn_margin}]
}

set y 0.0
for {set gap 0} {$gap <= $count} {incr gap} {
    set k 0
    foreach entry $connectors($gap) {
        set conn_y([join $entry ,]) [expr {$y + $conn_first + $k * $conn_step}]
        incr k
    }
    set gap_low($gap) $y
    set y [expr {$y + [gap_height $gap]}]
    if {$gap < $count} {
        set cell [lindex $placed $gap]
        set shift_y($cell) [expr {$y - $cell_low($cell)}]
        set cell_box($cell) [list $cell_left($cell) $y 0.0 [expr {$y + $cell_height($cell)}]]
        set y [lindex $cell_box($cell) 3]
    }
}
set top_edge $y

proc in_channel {cell x y} {
    global shift_x shift_y orientation
    lassign [turn $orientation($cell) $x $y] tx ty
    return [list [expr {$shift_x($cell) + $tx}] [expr {$shift_y($cell) + $ty}]]
}

# ---------------------------------------------------------------- trunk spans
proc reach {side net y} {
    global span
    lappend span($side,$net) $y
}

foreach cell $placed {
    foreach port $ports($cell) {
        lassign $route($cell,$port) net way
        lassign [in_channel $cell {*}[lrange $label($cell,$port) 0 1]] x y
        if {$way in {left right}} {
            reach $way $net $y
        } elseif {$join_side($cell,$port) ne ""} {
            reach $join_side($cell,$port) $net $conn_y($cell,$port)
        }
    }
}
foreach net [array names bridge] {
    reach left $net $conn_y(bridge,$net)
    reach right $net $conn_y(bridge,$net)
}
foreach net [array names pin_side] {
    reach $pin_side($net) $net [expr {$net in $bottom_pins ? 0.0 : $top_edge}]
}

# ---------------------------------------------------------------- trunk columns
# Each trunk takes the innermost column that is clear of every cell beside
# it, with its gaps, and of the trunks already placed over the same height.
foreach side {left right} {
    set sorted {}
    foreach net [concat $order($side) $trunks($side)] {
        if {[has_trunk $side $net] && [lsearch -exact $sorted $net] < 0} {lappend sorted $net}
    }
    set columns {}
    foreach net $sorted {
        if {![info exists span($side,$net)]} {
            puts "ctia_channel: nothing reaches the $side trunk of $net"
            continue
        }
        set ys [lsort -real $span($side,$net)]
        set low [lindex $ys 0]
        set high [expr {max([lindex $ys end], $low + 1.0)}]
        set inner 0.0
        if {$side eq "left"} {
            set index 0
            foreach cell $placed {
                set bottom $gap_low($index)
                set top [expr {[lindex $cell_box($cell) 3] + [gap_height [expr {$index + 1}]]}]
                if {$low < $top && $high > $bottom} {
                    set inner [expr {min($inner, $cell_left($cell))}]
                }
                incr index
            }
        }
        set step 0
        while 1 {
            set x [expr {$side eq "left" ? $inner - $trunk_first - $step * $trunk_step : $trunk_first + $step * $trunk_step}]
            set clear 1
            foreach column $columns {
                lassign $column other_x other_low other_high
                if {abs($other_x - $x) < $trunk_step - 1e-6 && $low < $other_high + 1.0 && $high > $other_low - 1.0} {
                    set clear 0
                }
            }
            if {$clear} break
            incr step
        }
        lappend columns [list $x $low $high]
        set trunk_x($side,$net) $x
        set trunk_span($side,$net) [list $low $high]
    }
}

# ---------------------------------------------------------------- placement
foreach cell $placed {
    box values 0 0 0 0
    getcell $cell $orientation($cell) child 0 0 parent [grid $shift_x($cell)]um [grid $shift_y($cell)]um
    select cell [lindex [what -list] 2 0]
    set drawn [lmap value [box values] {expr {$value / double($scale)}}]
    foreach a $drawn b $cell_box($cell) {
        if {abs($a - $b) > 0.01} {error "$cell placed at $drawn, planned $cell_box($cell)"}
    }
    select clear
}

# ---------------------------------------------------------------- wiring
# connector on metal 2 from x to the trunk on one side, or across both
proc connector {net x y sides} {
    global trunk_x conn_width
    set xs [list $x]
    foreach side $sides {
        set xt $trunk_x($side,$net)
        lappend xs $xt
        stack $xt $y m2 m4
    }
    set xs [lsort -real $xs]
    hwire m2 $y [lindex $xs 0] [lindex $xs end] $conn_width
}

set pin_at {}
foreach cell $placed {
    lassign $cell_box($cell) bx1 by1 bx2 by2
    foreach port $ports($cell) {
        lassign $route($cell,$port) net way layer exit_layer joined
        lassign [in_channel $cell {*}[lrange $label($cell,$port) 0 1]] x y
        if {$joined eq "" && $layer ne $exit_layer} {stack $x $y $layer $exit_layer}
        set w $width($exit_layer)
        if {$way in {left right}} {
            set xe [expr {$way eq "left" ? $bx1 - $land : $bx2 + $land}]
            hwire $exit_layer $y $x $xe $w
            if {$exit_layer ne "m3"} {stack $xe $y $exit_layer m3}
            set xt $trunk_x($way,$net)
            hwire m3 $y $xe $xt $w
            via3 $xt $y
            continue
        }
        set yc $conn_y($cell,$port)
        set ye $yc
        if {[at_edge $cell $net $way]} {
            set ye [expr {$way eq "down" ? 0.0 : $top_edge}]
            dict set pin_at $net [list $exit_layer $x $ye]
        }
        vwire $exit_layer $x $y $ye $w
        if {$join_side($cell,$port) ne ""} {
            stack $x $yc $exit_layer m2
            connector $net $x $yc [list $join_side($cell,$port)]
        }
    }
}

foreach net [array names bridge] {
    connector $net $trunk_x(left,$net) $conn_y(bridge,$net) {left right}
}

foreach key [array names trunk_x] {
    lassign [split $key ,] side net
    lassign $trunk_span($key) low high
    vwire m4 $trunk_x($key) $low $high $trunk_width
    if {[info exists pin_side($net)] && $pin_side($net) eq $side} {
        dict set pin_at $net [list m4 $trunk_x($key) [expr {$net in $bottom_pins ? 0.0 : $top_edge}]]
    }
}

# ---------------------------------------------------------------- inner nets
# Labels on the nets between cells keep their schematic names in the
# extracted channel.
foreach key [lsort [array names trunk_x]] {
    lassign [split $key ,] side net
    if {$net in $port_order} continue
    inner $net m4 $trunk_x($key) [expr {[lindex $trunk_span($key) 0] + 0.6}]
}

# ---------------------------------------------------------------- ports
set index 1
foreach net $port_order {
    if {![dict exists $pin_at $net]} {
        puts "ctia_channel: no pin for $net"
        continue
    }
    lassign [dict get $pin_at $net] layer x y
    set y [expr {$y == 0.0 ? 0.2 : $y - 0.2}]
    pin $net $layer $x $y $index
    incr index
}

# ---------------------------------------------------------------- report
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ctia_channel size %.2f by %.2f um" [expr {($x2 - $x1) / double($scale)}] [expr {($y2 - $y1) / double($scale)}]]
foreach cell $placed {
    puts "ctia_channel cell $cell $orientation($cell) [lmap value $cell_box($cell) {format %.2f $value}]"
}
foreach key [lsort [array names trunk_x]] {
    puts "ctia_channel trunk $key [format %.2f $trunk_x($key)] [lmap value $trunk_span($key) {format %.2f $value}]"
}
foreach net $port_order {
    if {[dict exists $pin_at $net]} {puts "ctia_channel pin $net [dict get $pin_at $net]"}
}
gds write ctia_channel.gds
quit -noprompt
