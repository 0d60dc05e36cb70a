# ============================================================================
# ctia_bank.tcl           feedback bank, switches and reset logic
# ============================================================================

drc off
load ctia_bank

# ---------------------------------------------------------------- helpers
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name gen params x y orient} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$params
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect metal5 [expr {$x - 0.8}]  [expr {$y - 0.8}]  [expr {$x + 0.8}]  [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc pin {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    if {$index > 0} { port make $index }
}

# ---------------------------------------------------------------- floorplan
# Unit pitch keeps every capm 1.34 um from its neighbour's bottom plate.
# The unit is 4.76 um, 48.2 fF of device: with the 1.5 to 1.75 fF that the
# drawn top-plate strip and IN on metal 5 add to each unit, it is 50 fF.
set pitch_x  8.0
set pitch_y  6.6
set unit     4.76
set track0   32.2
set pitch_t  0.6
set trim_length 18.7
set trim_height 3.0
set row_x0   47.0
set gap      0.5
set pmos_bot 33.3
set nmos_top 1.1
set vdd_y    35.2
set vss_y    -9.1

proc ux {i} { global pitch_x; expr {3.4 + $pitch_x * $i} }
proc uy {j} { global pitch_y; expr {2.7 + $pitch_y * $j} }

# ---------------------------------------------------------------- tracks
# RSTS swings 1.8 V while the reset switch opens, and any of it that reaches
# IN or the switch midpoint MID lands on IN as charge. MID and RSTS take the
# bottom tracks, next to the NMOS halves of the switch, so that their stubs
# there stay short, with the static G1 between them. IN keeps the top track,
# with VREF beside it; ZTVB, which sits at VDD while integrating and so
# carries VDD's ripple, is kept 15 tracks away.
set nets {
    IN VREF ZTR ZTRB DTV DTR ET ETB NTE NTV NTR RSTD RDSB RDS ZTVB DZ VDDS
    RDN1 RDN2 RDN3 RSTB RST
    N2E E2B E2 N2V Z2V D2R N2R Z2R D2V Z2VB Z2RB
    N3E E3B E3 N3V Z3V D3R N3R Z3R D3V Z3VB Z3RB
    B3 B2 VINT G2 MID G1 RSTS
}
set index 0
foreach net $nets {
    set track_y($net) [expr {$track0 - $pitch_t * $index}]
    set track_lo($net) 1e9
    set track_hi($net) -1e9
    incr index
}

proc reach {net x} {
    global track_lo track_hi
    if {$x < $track_lo($net)} { set track_lo($net) $x }
    if {$x > $track_hi($net)} { set track_hi($net) $x }
}

# ---------------------------------------------------------------- PMOS row
# Devices lie on their side, with the strips along x and a gate pad at each
# end, of which the right one is wired. The outer strip goes to VDD or up
# and around the left pad. The idle left pad is widened to the metal 1
# minimum area.
set pmos_mid {
    M92 pfet_01v8_lvt 4.3  0.35 IN   IN   RSTS
    M85 pfet_01v8_lvt 4    0.35 IN   MID  DZ
}
set pmos {
    M96 pfet_01v8_hvt 0.42 0.5  VDD  VDDS ZTVB
    M98 pfet_01v8_hvt 0.42 1    VDD  VDDS VDDS
    M94 pfet_01v8     0.42 0.15 VDDS DZ   RSTS
    M87 pfet_01v8_lvt 4    0.35 VINT MID  ZTVB
    M89 pfet_01v8_lvt 0.84 0.35 VREF MID  ZTRB
    M26 pfet_01v8_lvt 2    0.35 VINT B2   Z2VB
    M28 pfet_01v8_lvt 2    0.35 VREF B2   Z2RB
    M52 pfet_01v8_lvt 2    0.35 VINT B3   Z3VB
    M54 pfet_01v8_lvt 2    0.35 VREF B3   Z3RB
    M1  pfet_01v8     0.84 0.2  VDD  RSTB RST
    M55 pfet_01v8     0.84 0.2  VDD  RDS  RSTB
    M58 pfet_01v8     0.84 0.2  VDD  RDSB RDS
    M60 pfet_01v8     0.84 0.2  VDD  RSTD RDSB
    M3  pfet_01v8     1.68 0.2  VDD  N2E  G1
    M4  pfet_01v8     1.68 0.2  N2E  E2B  RST
    M7  pfet_01v8     0.84 0.2  VDD  E2   E2B
    M9  pfet_01v8     1.68 0.2  VDD  N2V  E2B
    M10 pfet_01v8     1.68 0.2  N2V  Z2V  D2R
    M13 pfet_01v8     1.68 0.2  VDD  N2R  E2
    M14 pfet_01v8     1.68 0.2  N2R  Z2R  D2V
    M17 pfet_01v8     0.84 0.2  VDD  Z2VB Z2V
    M19 pfet_01v8     0.84 0.2  VDD  D2V  Z2VB
    M21 pfet_01v8     0.84 0.2  VDD  Z2RB Z2R
    M23 pfet_01v8     0.84 0.2  VDD  D2R  Z2RB
    M29 pfet_01v8     1.68 0.2  VDD  N3E  G2
    M30 pfet_01v8     1.68 0.2  N3E  E3B  RST
    M33 pfet_01v8     0.84 0.2  VDD  E3   E3B
    M35 pfet_01v8     1.68 0.2  VDD  N3V  E3B
    M36 pfet_01v8     1.68 0.2  N3V  Z3V  D3R
    M39 pfet_01v8     1.68 0.2  VDD  N3R  E3
    M40 pfet_01v8     1.68 0.2  N3R  Z3R  D3V
    M43 pfet_01v8     0.84 0.2  VDD  Z3VB Z3V
    M45 pfet_01v8     0.84 0.2  VDD  D3V  Z3VB
    M47 pfet_01v8     0.84 0.2  VDD  Z3RB Z3R
    M49 pfet_01v8     0.84 0.2  VDD  D3R  Z3RB
    M62 pfet_01v8     1.68 0.2  VDD  NTE  RST
    M63 pfet_01v8     1.68 0.2  NTE  ETB  RSTD
    M66 pfet_01v8     0.84 0.2  VDD  ET   ETB
    M68 pfet_01v8     1.68 0.2  VDD  NTV  ETB
    M69 pfet_01v8     1.68 0.2  NTV  RSTS DTR
    M72 pfet_01v8     1.68 0.2  VDD  NTR  ET
    M73 pfet_01v8     1.68 0.2  NTR  ZTR  DTV
    M76 pfet_01v8     0.84 0.2  VDD  ZTVB RSTS
    M78 pfet_01v8     0.84 0.2  VDD  DTV  ZTVB
    M80 pfet_01v8     0.84 0.2  VDD  ZTRB ZTR
    M82 pfet_01v8     0.84 0.2  VDD  DTR  ZTRB
}

set x $row_x0
set wires {}
proc pmos_row {devices} {
    upvar x x wires wires
    global pmos_bot vdd_y gap
    foreach {name gen w l outer inner gate} $devices {
        set gp   [expr {$w / 2.0 + 0.32}]
        set left [expr {$outer eq "VDD" ? $gp + 0.115 : $gp + 0.565}]
        set cx   [expr {$x + $left}]
        set cy   [expr {$pmos_bot + $l / 2.0 + 0.26}]
        set ys   [expr {$l / 2.0 + 0.145}]
        place $name $gen [list w $w l $l nf 1 guard 0] $cx $cy 90
        rect metal1 [expr {$cx - $gp - 0.115}] [expr {$cy - 0.2}] [expr {$cx - $gp + 0.115}] [expr {$cy + 0.2}]

        lappend wires [list $inner $cx [expr {$cy - $ys}]]
        lappend wires [list $gate [expr {$cx + $gp}] $cy]
        if {$outer eq "VDD"} {
            rect metal1 [expr {$cx - 0.15}] [expr {$cy + $ys}] [expr {$cx + 0.15}] [expr {$vdd_y + 0.3}]
        } else {
            set xo [expr {$cx - $gp - 0.45}]
            set yu [expr {$pmos_bot + 1.27}]
            rect metal1 [expr {$cx - 0.115}] [expr {$cy + $ys}] [expr {$cx + 0.115}] [expr {$yu + 0.23}]
            rect metal1 [expr {$xo - 0.115}] $yu [expr {$cx + 0.115}] [expr {$yu + 0.23}]
            lappend wires [list $outer $xo [expr {$yu + 0.23}]]
        }
        set x [expr {$cx + $gp + 0.115 + $gap}]
    }
}

# IN's two PMOS halves sit in a well of their own on MID, which is at VREF
# while integrating: a VDD well under IN would put VDD's ripple on IN
# through the junctions. The VDD well starts 1.4 um further on.
pmos_row $pmos_mid
set mid_end $x
set x [expr {$x + 2.5}]
set vdd_well_x0 [expr {$x - 0.8}]
pmos_row $pmos
set pmos_end $x

foreach wire $wires {
    lassign $wire net wx wy
    set ty $track_y($net)
    rect metal1 [expr {$wx - 0.115}] $ty [expr {$wx + 0.115}] $wy
    via1 $wx $ty
    reach $net $wx
}

# ---------------------------------------------------------------- NMOS row
# The same side-on devices, wired up to the tracks on metal 3 so that the
# two rows never share a column layer.
set nmos {
    M84 nfet_01v8_lvt 2    0.15 IN   MID  RSTS
    M93 nfet_01v8_lvt 0.42 0.15 IN   IN   DZ
    M95 nfet_01v8     0.42 2    VSS  DZ   RSTS
    M86 nfet_01v8_lvt 2    0.15 VINT MID  RSTS
    M88 nfet_01v8_lvt 0.42 0.15 VREF MID  ZTR
    M25 nfet_01v8_lvt 1    0.15 VINT B2   Z2V
    M27 nfet_01v8_lvt 1    0.15 VREF B2   Z2R
    M51 nfet_01v8_lvt 1    0.15 VINT B3   Z3V
    M53 nfet_01v8_lvt 1    0.15 VREF B3   Z3R
    M2  nfet_01v8     0.42 0.15 VSS  RSTB RST
    M59 nfet_01v8     0.42 0.15 VSS  RDSB RDS
    M61 nfet_01v8     0.42 0.15 VSS  RSTD RDSB
    M5  nfet_01v8     0.42 0.15 VSS  E2B  G1
    M6  nfet_01v8     0.42 0.15 VSS  E2B  RST
    M8  nfet_01v8     0.42 0.15 VSS  E2   E2B
    M11 nfet_01v8     0.42 0.15 VSS  Z2V  E2B
    M12 nfet_01v8     0.42 0.15 VSS  Z2V  D2R
    M15 nfet_01v8     0.42 0.15 VSS  Z2R  E2
    M16 nfet_01v8     0.42 0.15 VSS  Z2R  D2V
    M18 nfet_01v8     0.42 0.15 VSS  Z2VB Z2V
    M20 nfet_01v8     0.42 0.15 VSS  D2V  Z2VB
    M22 nfet_01v8     0.42 0.15 VSS  Z2RB Z2R
    M24 nfet_01v8     0.42 0.15 VSS  D2R  Z2RB
    M31 nfet_01v8     0.42 0.15 VSS  E3B  G2
    M32 nfet_01v8     0.42 0.15 VSS  E3B  RST
    M34 nfet_01v8     0.42 0.15 VSS  E3   E3B
    M37 nfet_01v8     0.42 0.15 VSS  Z3V  E3B
    M38 nfet_01v8     0.42 0.15 VSS  Z3V  D3R
    M41 nfet_01v8     0.42 0.15 VSS  Z3R  E3
    M42 nfet_01v8     0.42 0.15 VSS  Z3R  D3V
    M44 nfet_01v8     0.42 0.15 VSS  Z3VB Z3V
    M46 nfet_01v8     0.42 0.15 VSS  D3V  Z3VB
    M48 nfet_01v8     0.42 0.15 VSS  Z3RB Z3R
    M50 nfet_01v8     0.42 0.15 VSS  D3R  Z3RB
    M64 nfet_01v8     0.42 0.15 VSS  ETB  RST
    M65 nfet_01v8     0.42 0.15 VSS  ETB  RSTD
    M67 nfet_01v8     0.42 0.15 VSS  ET   ETB
    M70 nfet_01v8     0.42 0.15 VSS  RSTS ETB
    M71 nfet_01v8     0.42 0.15 VSS  RSTS DTR
    M74 nfet_01v8     0.42 0.15 VSS  ZTR  ET
    M75 nfet_01v8     0.42 0.15 VSS  ZTR  DTV
    M77 nfet_01v8     0.42 0.15 VSS  ZTVB RSTS
    M79 nfet_01v8     0.42 0.15 VSS  DTV  ZTVB
    M81 nfet_01v8     0.42 0.15 VSS  ZTRB ZTR
    M83 nfet_01v8     0.42 0.15 VSS  DTR  ZTRB
    M56 nfet_01v8     0.42 8    RDN1 RDS  RSTB
    M57 nfet_01v8     0.42 8    RDN2 RDN1 RSTB
    M90 nfet_01v8     0.42 8    RDN3 RDN2 RSTB
    M91 nfet_01v8     0.42 8    VSS  RDN3 RSTB
}

set x $row_x0
set wires {}
foreach {name gen w l outer inner gate} $nmos {
    set gp   [expr {$w / 2.0 + 0.275}]
    set left [expr {$outer eq "VSS" ? $gp + 0.115 : $gp + 0.61}]
    set cx   [expr {$x + $left}]
    set cy   [expr {$nmos_top - $l / 2.0 - 0.26}]
    set ys   [expr {$l / 2.0 + 0.145}]
    place $name $gen [list w $w l $l nf 1 guard 0] $cx $cy 90
    rect metal1 [expr {$cx - $gp - 0.115}] [expr {$cy - 0.2}] [expr {$cx - $gp + 0.115}] [expr {$cy + 0.2}]

    lappend wires [list $inner $cx [expr {$cy + $ys}]]
    rect metal1 [expr {$cx + $gp}] [expr {$cy - 0.16}] [expr {$cx + $gp + 0.46}] [expr {$cy + 0.16}]
    lappend wires [list $gate [expr {$cx + $gp + 0.3}] $cy]
    set yb [expr {$cy - $ys}]
    if {$outer eq "VSS"} {
        rect metal1 [expr {$cx - 0.15}] [expr {$vss_y + 0.3}] [expr {$cx + 0.15}] $yb
    } else {
        set xo [expr {$cx - $gp - 0.45}]
        set yd [expr {$yb - 0.515}]
        rect metal1 [expr {$cx - 0.115}] $yd [expr {$cx + 0.115}] $yb
        rect metal1 [expr {$xo - 0.16}] [expr {$yd - 0.115}] [expr {$cx + 0.115}] [expr {$yd + 0.115}]
        lappend wires [list $outer $xo $yd]
    }
    set x [expr {$cx + $gp + 0.46 + $gap}]
}
set nmos_end $x

foreach wire $wires {
    lassign $wire net wx wy
    set ty $track_y($net)
    via1 $wx $wy
    via2 $wx $wy
    rect metal3 [expr {$wx - 0.15}] $wy [expr {$wx + 0.15}] $ty
    via2 $wx $ty
    reach $net $wx
}

# ---------------------------------------------------------------- rails and taps
set row_end [expr {max($pmos_end, $nmos_end)}]
set well_x0 $vdd_well_x0
set well_x1 [expr {$pmos_end + 0.3}]

rect nwell    $well_x0 [expr {$pmos_bot - 0.5}] $well_x1 [expr {$vdd_y + 1.8}]

# MID well, with its tap at the left end and a metal 1 drop to MID's track
set mid_x0 [expr {$row_x0 - 1.6}]
rect nwell    $mid_x0 [expr {$pmos_bot - 0.5}] [expr {$mid_end + 0.3}] [expr {$pmos_bot + 2.2}]
set tap_x [expr {$mid_x0 + 0.55}]
rect nsubdiff [expr {$tap_x - 0.29}] [expr {$pmos_bot + 0.1}] [expr {$tap_x + 0.29}] [expr {$pmos_bot + 1.6}]
rect nsubdiffcont [expr {$tap_x - 0.17}] [expr {$pmos_bot + 0.25}] [expr {$tap_x + 0.17}] [expr {$pmos_bot + 1.45}]
rect locali   [expr {$tap_x - 0.17}] [expr {$pmos_bot + 0.2}] [expr {$tap_x + 0.17}] [expr {$pmos_bot + 1.5}]
rect viali    [expr {$tap_x - 0.085}] [expr {$pmos_bot + 0.3}] [expr {$tap_x + 0.085}] [expr {$pmos_bot + 1.4}]
rect metal1   [expr {$tap_x - 0.15}] $track_y(MID) [expr {$tap_x + 0.15}] [expr {$pmos_bot + 1.5}]
via1 $tap_x $track_y(MID)
reach MID $tap_x
rect metal1   $well_x0 $vdd_y $well_x1 [expr {$vdd_y + 0.6}]
rect locali   [expr {$well_x0 + 0.3}] [expr {$vdd_y + 0.1}] [expr {$well_x1 - 0.3}] [expr {$vdd_y + 1.4}]
rect viali    [expr {$well_x0 + 0.4}] [expr {$vdd_y + 0.17}] [expr {$well_x1 - 0.4}] [expr {$vdd_y + 0.43}]
rect nsubdiff [expr {$well_x0 + 0.3}] [expr {$vdd_y + 0.88}] [expr {$well_x1 - 0.3}] [expr {$vdd_y + 1.46}]
rect nsubdiffcont [expr {$well_x0 + 0.45}] [expr {$vdd_y + 1.0}] [expr {$well_x1 - 0.45}] [expr {$vdd_y + 1.34}]

set vss_x0 [expr {[ux 2] + 1.5}]
set c10_x  [expr {$row_end + 14.0}]
set c10_y  17.2
set vss_x1 [expr {$c10_x + 20.0}]
rect metal1   $vss_x0 $vss_y $vss_x1 [expr {$vss_y + 0.6}]
rect locali   [expr {$row_x0 - 0.5}] [expr {$vss_y - 0.8}] [expr {$row_end + 0.5}] [expr {$vss_y + 0.5}]
rect viali    [expr {$row_x0 - 0.4}] [expr {$vss_y + 0.17}] [expr {$row_end + 0.4}] [expr {$vss_y + 0.43}]
rect psubdiff [expr {$row_x0 - 0.5}] [expr {$vss_y - 0.86}] [expr {$row_end + 0.5}] [expr {$vss_y - 0.28}]
rect psubdiffcont [expr {$row_x0 - 0.35}] [expr {$vss_y - 0.74}] [expr {$row_end + 0.35}] [expr {$vss_y - 0.4}]

# ---------------------------------------------------------------- unit array
# C1 in the middle, C2 left and right of it, C3 above and below, and a ring
# of dummies with both plates on VSS.
set role {
    {D D D D D}
    {D B3 B3 B3 D}
    {D B2 VINT B2 D}
    {D B3 B3 B3 D}
    {D D D D D}
}
for {set j 0} {$j < 5} {incr j} {
    for {set i 0} {$i < 5} {incr i} {
        set net [lindex $role $j $i]
        set x [ux $i]
        set y [uy $j]
        place xu${i}${j} cap_mim_m3_1 [list w $unit l $unit ccov +20] $x $y 0
        if {$net eq "D"} {
            rect metal4 [expr {$x - 2.5}] [expr {$y - 0.5}] [expr {$x + 2.95}] [expr {$y + 0.5}]
            if {$i < 4 && ($j == 0 || $j == 4)} {
                rect metal4 [expr {$x + 2.95}] [expr {$y - 0.5}] [expr {$x + $pitch_x - 2.5}] [expr {$y + 0.5}]
            }
            if {$j < 4 && ($i == 0 || $i == 4)} {
                rect metal4 [expr {$x - 2.75}] $y [expr {$x - 2.25}] [expr {$y + $pitch_y}]
            }
        } else {
            via2 [expr {$x + 2.14}] $y
            via4 [expr {$x - 2.51}] $y
        }
    }
}

# bottom plates on metal 2 below the array
set x_b3   41.0
set x_b2   42.0
set x_vint 43.0
set x_in   45.0
foreach j {1 3} {
    rect metal2 [expr {[ux 1] + 1.98}] [expr {[uy $j] - 0.16}] [expr {$x_b3 + 0.16}] [expr {[uy $j] + 0.16}]
    via1 $x_b3 [uy $j]
}
foreach i {1 3} {
    rect metal2 [expr {[ux $i] + 1.98}] [uy 2] [expr {[ux $i] + 2.3}] [expr {[uy 2] + 1.8}]
}
rect metal2 [expr {[ux 1] + 1.98}] [expr {[uy 2] + 1.64}] [expr {$x_b2 + 0.16}] [expr {[uy 2] + 1.96}]
via1 $x_b2 [expr {[uy 2] + 1.8}]
rect metal2 [expr {[ux 2] + 1.98}] [expr {[uy 2] - 1.8}] [expr {[ux 2] + 2.3}] [uy 2]
rect metal2 [expr {[ux 2] + 1.98}] [expr {[uy 2] - 1.96}] [expr {$x_vint + 0.16}] [expr {[uy 2] - 1.64}]
via1 $x_vint [expr {[uy 2] - 1.8}]

# jogs from the straps to the tracks
foreach {net xj ya yb} [list B3 $x_b3 [uy 1] [uy 3] B2 $x_b2 [expr {[uy 2] + 1.8}] [expr {[uy 2] + 1.8}] \
        VINT $x_vint [expr {[uy 2] - 1.8}] [expr {[uy 2] - 1.8}]] {
    set ty $track_y($net)
    rect metal1 [expr {$xj - 0.115}] [expr {min($ya, $ty)}] [expr {$xj + 0.115}] [expr {max($yb, $ty)}]
    via1 $xj $ty
    reach $net $xj
}

# dummy ring to VSS
set xv [expr {[ux 2] + 2.14}]
via2 $xv [uy 0]
via1 $xv [uy 0]
rect metal1 [expr {$xv - 0.15}] $vss_y [expr {$xv + 0.15}] [uy 0]

# IN on metal 5 over the top plates, down to its track beside the array
# Each column line crosses the whole array, so that every active unit sees
# the same metal 5 over its west edge and nothing over its neighbours.
foreach i {1 2 3} {
    set xl [expr {[ux $i] - 2.51}]
    rect metal5 [expr {$xl - 0.8}] [uy 0] [expr {$xl + 0.8}] [expr {$track0 + 0.8}]
}
rect metal5 [expr {[ux 1] - 3.31}] [expr {$track0 - 0.8}] [expr {$x_in + 0.8}] [expr {$track0 + 0.8}]
via4 $x_in $track0
rect metal4 $x_in [expr {$track0 - 0.25}] [expr {$x_in + 1.25}] [expr {$track0 + 0.25}]
via3 [expr {$x_in + 1.0}] $track0
rect metal3 [expr {$x_in + 1.0}] [expr {$track0 - 0.2}] [expr {$x_in + 1.9}] [expr {$track0 + 0.2}]
via2 [expr {$x_in + 1.9}] $track0
reach IN [expr {$x_in + 1.9}]

# ---------------------------------------------------------------- injection trim
# When the reset switch opens, M84, the dummy M92 and RSTS's wiring put
# negative charge on IN, and M85 and the dummy M93 positive charge; each
# dummy is the device type of its half, so the pair tracks the process and
# VDD. What is left is balanced by a DZ plate on metal 4 under a widened
# part of IN's metal 5 bar, above the array and clear of the dummies'
# top-plate strips. DZ rises by VDDS, VDD sampled at the release, so the
# plate's charge follows VDD, and DZ holds still while integrating.
set x_trim 43.8
set y_trim [expr {$track0 + 2.5}]
via2 $x_trim $track_y(DZ)
via3 $x_trim $track_y(DZ)
rect metal4 [expr {$x_trim - 0.25}] $track_y(DZ) [expr {$x_trim + 0.25}] [expr {$y_trim + $trim_height / 2.0}]
rect metal4 [expr {$x_trim + 0.25 - $trim_length}] [expr {$y_trim - $trim_height / 2.0}] [expr {$x_trim + 0.25}] [expr {$y_trim + $trim_height / 2.0}]
rect metal5 [expr {$x_trim + 0.45 - $trim_length}] [expr {$track0 + 0.8}] [expr {$x_trim + 0.45}] [expr {$y_trim + $trim_height / 2.0 + 0.2}]
reach DZ $x_trim

# ---------------------------------------------------------------- delay capacitor
# RDS on the top plate, VSS on the bottom plate. The RDS landing stays
# 1.65 um from the capm, clear of the unrelated metal 3 rule.
set c10_w 15.6
place xc10 cap_mim_m3_1 [list w $c10_w l $c10_w] $c10_x $c10_y 0
set capm_x0 [expr {$c10_x - 0.73 - $c10_w / 2.0}]
set ty $track_y(RDS)
rect metal4 [expr {$capm_x0 - 2.15}] [expr {$ty - 0.25}] [expr {$capm_x0 + 1.0}] [expr {$ty + 0.25}]
via3 [expr {$capm_x0 - 1.9}] $ty
rect metal3 [expr {$capm_x0 - 2.6}] [expr {$ty - 0.2}] [expr {$capm_x0 - 1.9}] [expr {$ty + 0.2}]
via2 [expr {$capm_x0 - 2.6}] $ty
reach RDS [expr {$capm_x0 - 2.6}]
set xb [expr {$c10_x - 0.73}]
rect metal3 [expr {$xb - 1.0}] [expr {$vss_y + 0.1}] [expr {$xb + 1.0}] [expr {$c10_y - $c10_w / 2.0 - 0.1}]
via2 $xb [expr {$vss_y + 0.3}]
via1 $xb [expr {$vss_y + 0.3}]

# ---------------------------------------------------------------- VDDS hold capacitor
# VDDS on the top plate, VSS on the bottom plate, right of the delay
# capacitor, as it is drawn.
set cs_w 10.0
set cs_x [expr {$c10_x + $c10_w / 2.0 + $cs_w / 2.0 + 5.0}]
set ty $track_y(VDDS)
set cs_y [expr {$ty - 2.0}]
place xc11 cap_mim_m3_1 [list w $cs_w l $cs_w] $cs_x $cs_y 0
set capm_x0 [expr {$cs_x - 0.73 - $cs_w / 2.0}]
rect metal4 [expr {$capm_x0 - 2.15}] [expr {$ty - 0.25}] [expr {$capm_x0 + 1.0}] [expr {$ty + 0.25}]
via3 [expr {$capm_x0 - 1.9}] $ty
rect metal3 [expr {$capm_x0 - 2.6}] [expr {$ty - 0.2}] [expr {$capm_x0 - 1.9}] [expr {$ty + 0.2}]
via2 [expr {$capm_x0 - 2.6}] $ty
reach VDDS [expr {$capm_x0 - 2.6}]
set xb [expr {$cs_x - 0.73}]
rect metal3 [expr {$xb - 1.0}] [expr {$vss_y + 0.1}] [expr {$xb + 1.0}] [expr {$cs_y - $cs_w / 2.0 - 0.1}]
via2 $xb [expr {$vss_y + 0.3}]
via1 $xb [expr {$vss_y + 0.3}]

# ---------------------------------------------------------------- tracks
foreach net $nets {
    if {$track_lo($net) > $track_hi($net)} { continue }
    set ty $track_y($net)
    rect metal2 [expr {$track_lo($net) - 0.2}] [expr {$ty - 0.16}] [expr {$track_hi($net) + 0.2}] [expr {$ty + 0.16}]
}

# ---------------------------------------------------------------- ports and inner nets
pin VDD  metal1 [expr {$well_x0 + 1.0}] [expr {$vdd_y + 0.3}] 1
pin VSS  metal1 [expr {$row_x0 + 1.0}] [expr {$vss_y + 0.3}] 2
set index 3
foreach net {IN VINT VREF RST G1 G2 RSTS} {
    pin $net metal2 [expr {$track_lo($net) + 0.1}] $track_y($net) $index
    incr index
}
foreach net {RDS B2 B3 MID RSTB RDSB RSTD ZTVB ZTR ZTRB DZ VDDS} {
    pin $net metal2 [expr {$track_lo($net) + 0.1}] $track_y($net) 0
}

select top cell
gds write ctia_bank.gds
quit -noprompt
