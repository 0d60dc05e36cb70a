# ============================================================================
# rows.tcl                drawing procedures shared by the cell scripts
# ============================================================================
# Sourced by a cell script after `load CELL`. A cell is drawn as rows of
# transistors from the kit's generators, each followed by a channel of metal 3
# tracks, one a net, joined by metal 4 spine columns. The procedures read
# these globals, which a cell script may set after sourcing this file:
#   gap         space between devices in a row (um)
#   left        x of the rows' left end (um)
#   rail_drop   drop from a row's diffusion to its tap strip (um)
#   track_step  pitch of the channel tracks (um)
#   spine       dict net -> x of the net's metal 4 column, where it has one
#   cap_base    y of the bottom of the capacitor row (mim, serpentine)
# and keep these:
#   stubs       {net x y ?layer?} waiting for the channel above their row
#   tracks      {net y x_middle} of every track drawn
#   right       widest x reached by any row

# ---------------------------------------------------------------- default geometry
set gap        1.30
set left       0.0
set rail_drop  0.75
set track_step 0.80
set spine_step 1.00

set stubs  {}
set tracks {}
set right  0.0

# ---------------------------------------------------------------- primitives
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# centred wires
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.40
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.40
    square m4 $x $y 0.40
    square via3 $x $y 0.32
}

proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}

proc inner {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# ---------------------------------------------------------------- transistor rows
# Each row is aligned on the bottom of its diffusion. Strips on the rail net
# drop to the tap strip below, strips on the gate net are bridged to the gate
# bar, and every other strip and gate leaves on metal 2 for the channel above.
proc row {kind yb devices} {
    global gap left rail_drop stubs right
    set rail [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set x [expr {$left + 0.0}]
    set top $yb

    foreach device $devices {
        lassign $device name model w l nf gate strips
        set pitch [expr {$l + 0.29}]
        set diff_width [expr {$nf * $pitch + 0.29}]
        set center [expr {$x + $diff_width / 2.0}]

        # device, placed by the corner of its diffusion, or of its own well
        if {$kind eq "n"} {
            set corner_x $x
            set corner_y [expr {$yb - 0.13}]
        } else {
            set corner_x [expr {$x - 0.18}]
            set corner_y [expr {$yb - 0.31}]
        }
        box [grid $corner_x]um [grid $corner_y]um [grid $corner_x]um [grid $corner_y]um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
            guard 0 topc 1 botc 0 full_metal 1
        select cell $name
        set placed [box values]
        set placed_center [expr {([lindex $placed 0] + [lindex $placed 2]) * 0.0025}]
        if {abs($placed_center - $center) > 0.003} {
            puts stderr "$name placed at $placed_center, wanted $center"
        }
        select clear

        # gate bar over the top contacts
        set dtop [expr {$yb + $w}]
        set first [expr {$center - $nf * $pitch / 2.0}]
        set bar_y [expr {$dtop + 0.32}]
        rect m1 [expr {$first - 0.76}] [expr {$dtop + 0.16}] \
            [expr {$first + $nf * $pitch + 0.115}] [expr {$dtop + 0.48}]

        # strips
        set gate_tied 0
        for {set index 0} {$index <= $nf} {incr index} {
            set net [lindex $strips $index]
            set xs [expr {$first + $index * $pitch}]
            if {$net eq $gate} {
                rect m1 [expr {$xs - 0.115}] [expr {$dtop - 0.1}] [expr {$xs + 0.115}] [expr {$dtop + 0.2}]
                set gate_tied 1
            }
            if {$net eq $rail} {
                rect m1 [expr {$xs - 0.115}] [expr {$yb - $rail_drop}] [expr {$xs + 0.115}] [expr {$yb + 0.1}]
            } elseif {$net ne $gate} {
                set yv [expr {$dtop - 0.16}]
                via1 $xs $yv
                lappend stubs [list $net $xs $yv]
            }
        }

        # gate
        if {$gate ne $rail} {
            set xg [expr {$first - 0.6}]
            via1 $xg $bar_y
            lappend stubs [list $gate $xg $bar_y]
        } elseif {!$gate_tied} {
            puts stderr "$name: gate on the rail with no rail strip"
        }

        set x [expr {$x + $diff_width + $gap}]
        if {$dtop > $top} {set top $dtop}
    }

    # tap strip
    set end [expr {$x - $gap + 0.5}]
    if {$end > $right} {set right $end}
    set yr [expr {$yb - $rail_drop}]
    set tap [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $tap [expr {$left - 1.8}] [expr {$yr - 0.25}] $end [expr {$yr + 0.25}]
    rect $contact [expr {$left - 1.6}] [expr {$yr - 0.085}] [expr {$end - 0.2}] [expr {$yr + 0.085}]
    rect li [expr {$left - 1.65}] [expr {$yr - 0.165}] [expr {$end - 0.15}] [expr {$yr + 0.165}]
    rect mcon [expr {$left - 1.6}] [expr {$yr - 0.085}] [expr {$end - 0.2}] [expr {$yr + 0.085}]
    rect m1 [expr {$left - 2.0}] [expr {$yr - 0.185}] [expr {$end - 0.1}] [expr {$yr + 0.185}]

    return [expr {$top + 0.48}]
}

# ---------------------------------------------------------------- channels
# One metal 3 track a net, metal 2 stubs up from the row below or down from
# a resistor above, metal 4 stubs down from capacitor plates. Tracks of spine
# nets run on to their spine column.
proc channel {ybottom nets} {
    global stubs tracks track_step spine
    set index 0
    foreach net $nets {
        set y [expr {$ybottom + 0.3 + $index * $track_step}]
        set xmin 1e9
        set xmax -1e9
        foreach stub $stubs {
            lassign $stub stub_net xs ys layer
            if {$stub_net ne $net} continue
            if {$layer eq "m4"} {
                rect m4 [expr {$xs - 0.2}] $y [expr {$xs + 0.2}] $ys
                via3 $xs $y
            } else {
                rect m2 [expr {$xs - 0.1}] $ys [expr {$xs + 0.1}] $y
                via2 $xs $y
            }
            if {$xs < $xmin} {set xmin $xs}
            if {$xs > $xmax} {set xmax $xs}
        }
        if {[dict exists $spine $net]} {
            set xspine [dict get $spine $net]
            set xmin [expr {min($xmin, $xspine)}]
            set xmax [expr {max($xmax, $xspine)}]
        }
        if {$xmin > $xmax} {
            puts stderr "track $net has nothing to join"
        }
        rect m3 [expr {$xmin - 0.2}] [expr {$y - 0.2}] [expr {$xmax + 0.2}] [expr {$y + 0.2}]
        lappend tracks [list $net $y [expr {($xmin + $xmax) / 2.0}]]
        incr index
    }
    foreach stub $stubs {
        if {[lsearch -exact $nets [lindex $stub 0]] < 0} {
            puts stderr "no track for [lindex $stub 0]"
        }
    }
    set stubs {}
    return [expr {$ybottom + 0.6 + [llength $nets] * $track_step}]
}

# A MIM capacitor from the generator at x on the capacitor row. It brings
# the bottom plate up to metal 4 on a strip at the right. Both plates leave
# as metal 4 stubs for the channel below the row.
proc mim {name size x top_net bottom_net} {
    global cap_base stubs
    set half [expr {$size / 2.0}]
    set xc [expr {$x + $half + 0.93}]
    set yc [expr {$cap_base + $half + 0.2}]
    set bw [expr {$size + 1.86}]
    box [grid $x]um [grid $cap_base]um [grid $x]um [grid $cap_base]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    set x_top [expr {$xc - $half - 0.73 + 1.0}]
    set x_bottom [expr {$xc + $half + 0.67}]
    set y_plate [expr {$yc - $half + 0.6}]
    lappend stubs [list $top_net $x_top $y_plate m4]
    lappend stubs [list $bottom_net $x_bottom [expr {$yc - $half}] m4]
    return [expr {$x + $bw}]
}

# A res_high_po serpentine from the generator, its box corner at (x, y), with
# its segments joined alternately at top and bottom on metal 1 and as many
# dummy segments at each end as asked. Returns the x of the first and last
# segments and the y of the joins at the top and the bottom.
proc resistor_serpentine {name x y segments length {dummies 0}} {
    set count [expr {$segments + 2 * $dummies}]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $length \
        nx $count guard 0
    select cell $name
    set placed [box values]
    set x_center [expr {([lindex $placed 0] + [lindex $placed 2]) * 0.0025}]
    set y_center [expr {([lindex $placed 1] + [lindex $placed 3]) * 0.0025}]
    select clear
    set x_first [expr {$x_center - ($count - 1) * 0.83 / 2.0 + $dummies * 0.83}]
    set y_top [expr {$y_center + $length / 2.0 + 1.1}]
    set y_bottom [expr {$y_center - $length / 2.0 - 1.1}]
    for {set index 0} {$index < $segments - 1} {incr index} {
        set xa [expr {$x_first + $index * 0.83 - 0.125}]
        set xb [expr {$x_first + ($index + 1) * 0.83 + 0.125}]
        set yj [expr {$index % 2 == 0 ? $y_top : $y_bottom}]
        rect m1 $xa [expr {$yj - 0.2}] $xb [expr {$yj + 0.2}]
    }
    return [list $x_first [expr {$x_first + ($segments - 1) * 0.83}] $y_top $y_bottom]
}

# A serpentine on the capacitor row, both ends brought down on metal 2 to
# the capacitor channel.
proc serpentine {name x segments length first_net last_net} {
    global cap_base stubs
    lassign [resistor_serpentine $name $x $cap_base $segments $length] x_first x_last y_top y_bottom
    set y_end [expr {$y_bottom - 0.7}]
    via1 $x_first $y_end
    lappend stubs [list $first_net $x_first $y_end m2]
    via1 $x_last $y_end
    lappend stubs [list $last_net $x_last $y_end m2]
    return $x_last
}

# ---------------------------------------------------------------- track lookups
proc track_ys {net} {
    global tracks
    set ys {}
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {lappend ys [lindex $track 1]}
    }
    return [lsort -real $ys]
}

proc track_y {net which} {
    return [lindex [track_ys $net] $which]
}

proc track_middle {net} {
    global tracks
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {return [lindex $track 2]}
    }
}

# ---------------------------------------------------------------- spine columns
# A metal 4 column at the net's spine x joins every track of the net, and
# runs on to y_high where one is given.
proc spine_column {net {y_high ""}} {
    global spine
    set xs [dict get $spine $net]
    set ys [track_ys $net]
    if {$y_high eq ""} {set y_high [lindex $ys end]}
    rect m4 [expr {$xs - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xs + 0.2}] [expr {$y_high + 0.2}]
    foreach yv $ys {via3 $xs $yv}
}
