# ============================================================================
# ctia_amp.tcl            integrator amplifier layout, SKY130
# ============================================================================

load ctia_amp
units internal
snap internal

# ---------------------------------------------------------------- drawing procs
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

# ---------------------------------------------------------------- geometry
set gap        1.30
set left       0.0
set rail_drop  0.75
set track_step 0.80
set spine_step 1.00

# stubs waiting for the channel above their row: net x y
set stubs {}
# every track drawn: net y middle
set tracks {}
# widest point reached by any device
set right 0.0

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
# One metal 3 track a net, metal 2 stubs up from the row below. Tracks of
# spine nets run on to their spine column.
proc channel {ybottom nets} {
    global stubs tracks track_step spine
    set index 0
    foreach net $nets {
        set y [expr {$ybottom + 0.3 + $index * $track_step}]
        set xmin 1e9
        set xmax -1e9
        foreach stub $stubs {
            lassign $stub stub_net xs ys
            if {$stub_net ne $net} continue
            rect m2 [expr {$xs - 0.1}] $ys [expr {$xs + 0.1}] $y
            via2 $xs $y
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
    {xm17  nfet_01v8 1    0.5  12 NG    {VSS OUT VSS OUT VSS OUT VSS OUT VSS OUT VSS OUT VSS}}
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
# M16 is drawn as 9 fingers of 0.83 um (7.47 um against 7.5 um), since the
# generator keeps a finger width on the 10 nm grid.
set output_row {
    {xm16  pfet_01v8_lvt 0.83  2    9 PG   {VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT}}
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

set x 0.0
set x [mim xc2 20 $x ZR OUT]
set x [mim xc1 8.5 [expr {$x + 1.5}] ZP OUT]
set x [mim xc3 14 [expr {$x + 1.5}] PG NG]

# A res_high_po serpentine: segments joined alternately at top and bottom on
# metal 1, both ends brought down on metal 2 to the capacitor channel.
proc serpentine {name x segments length first_net last_net} {
    global cap_base stubs
    box [grid $x]um [grid $cap_base]um [grid $x]um [grid $cap_base]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $length \
        nx $segments guard 0
    select cell $name
    set placed [box values]
    set x_center [expr {([lindex $placed 0] + [lindex $placed 2]) * 0.0025}]
    set y_center [expr {([lindex $placed 1] + [lindex $placed 3]) * 0.0025}]
    select clear
    set x_first [expr {$x_center - ($segments - 1) * 0.83 / 2.0}]
    set y_top [expr {$y_center + $length / 2.0 + 1.1}]
    set y_bottom [expr {$y_center - $length / 2.0 - 1.1}]
    for {set index 0} {$index < $segments - 1} {incr index} {
        set xa [expr {$x_first + $index * 0.83 - 0.125}]
        set xb [expr {$x_first + ($index + 1) * 0.83 + 0.125}]
        set yj [expr {$index % 2 == 0 ? $y_top : $y_bottom}]
        rect m1 $xa [expr {$yj - 0.2}] $xb [expr {$yj + 0.2}]
    }
    set y_end [expr {$y_center - $length / 2.0 - 1.8}]
    set x_last [expr {$x_first + ($segments - 1) * 0.83}]
    via1 $x_first $y_end
    lappend stubs [list $first_net $x_first $y_end m2]
    via1 $x_last $y_end
    lappend stubs [list $last_net $x_last $y_end m2]
    return $x_last
}

# R1 as eight segments of 16.25 um, and R2, the reset capacitor's own
# 40 kohm, as four of 10.75 um
set rx_last [serpentine xr1 [expr {$x + 2.3}] 8 16.25 ZP PG]
serpentine xr2 [expr {$rx_last + 2.0}] 4 10.75 ZQ PG

# ---------------------------------------------------------------- capacitor channel
# The stubs come down from the row above, on metal 4 from the plates and on
# metal 2 from the resistor.
set index 0
foreach net $cap_nets {
    set yt [expr {$cap_channel + 0.3 + $index * $track_step}]
    set xmin 1e9
    set xend -1e9
    foreach stub $stubs {
        lassign $stub stub_net xs ys layer
        if {$stub_net ne $net} continue
        if {$layer eq "m2"} {
            rect m2 [expr {$xs - 0.1}] $yt [expr {$xs + 0.1}] $ys
            via2 $xs $yt
        } else {
            rect m4 [expr {$xs - 0.2}] $yt [expr {$xs + 0.2}] $ys
            via3 $xs $yt
        }
        if {$xs < $xmin} {set xmin $xs}
        if {$xs > $xend} {set xend $xs}
    }
    set xmax [expr {[dict exists $spine $net] ? [dict get $spine $net] : $xend}]
    set xend [expr {max($xend, $xmax)}]
    rect m3 [expr {$xmin - 0.2}] [expr {$yt - 0.2}] [expr {$xend + 0.2}] [expr {$yt + 0.2}]
    lappend tracks [list $net $yt [expr {($xmin + $xmax) / 2.0}]]
    incr index
}
set stubs {}

# ---------------------------------------------------------------- spine
foreach net $spine_nets {
    set xs [dict get $spine $net]
    set ys {}
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {lappend ys [lindex $track 1]}
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$xs - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xs + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach yv $ys {via3 $xs $yv}
}

# ---------------------------------------------------------------- ports and inner nets
proc track_y {net which} {
    global tracks
    set ys {}
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {lappend ys [lindex $track 1]}
    }
    return [lindex [lsort -real $ys] $which]
}

proc track_middle {net} {
    global tracks
    foreach track $tracks {
        if {[lindex $track 0] eq $net} {return [lindex $track 2]}
    }
}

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
