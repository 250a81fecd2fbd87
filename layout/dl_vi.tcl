# dl_vi layout tile

set failed [catch {

puts "dl_vi: starting"
file mkdir build/layout
cd build/layout
set folder [pwd]
foreach old [glob -nocomplain dl_vi.mag dl_vi.gds] {
    file delete $old
}
gds readonly true
gds rescale false
drc off
snap internal

# Set the frame
set width 50.8
set height 45.9

# Define drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal level to another (1 is Metal1, 6 is TopMetal1)
proc stack {x y from to} {
    set metals {- m1 m2 m3 m4 m5 m6}
    set vias {- via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            square m5 $x $y 0.82
            square m6 $x $y 1.64
            square via5 $x $y 0.62
        } else {
            square [lindex $metals $level] $x $y 0.40
            square [lindex $metals [expr {$level + 1}]] $x $y 0.40
            square [lindex $vias $level] $x $y 0.26
        }
    }
}

# Run a 0.4 um Metal2 track between two x places
proc track {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.2}] $y [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.4}]
}

# Run a 0.36 um Metal1 wire along y
proc riser1 {x y1 y2} {
    rect m1 [expr {$x - 0.18}] [expr {min($y1, $y2)}] [expr {$x + 0.18}] [expr {max($y1, $y2)}]
}

# Run a 0.4 um Metal3 wire along y
proc riser3 {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Run source stripes down to the vss rail
proc sources {stripes indices y_from} {
    global y_vss
    foreach k $indices {
        riser1 [lindex $stripes $k] [lindex $y_vss 0] $y_from
    }
}

# Run a stripe or gate up to a Metal2 track and drop a via on it
proc drop {x y_from y_track} {
    riser1 $x $y_from [expr {$y_track + 0.4}]
    square via1 $x [expr {$y_track + 0.2}] 0.26
}

# Draw a thick-oxide MOS with vertical fingers from its lower left diffusion corner
# Stripe k lies left of gate k. The gates join in a poly strap on the top (t) or bottom (b)
# side, contacted over every gate (all) or beyond the left or right end, so that drains can
# cross the strap in Metal1. With dummies, the outer gates stay off the strap and are
# contacted on the far side, where Metal1 ties them to the stripes on both sides.
# Returns the stripe centres, the gate contact and the strap's centre line.
proc mos {type x0 y0 finger length fingers side contacts {dummies 0}} {
    set sd 0.62
    if {$type eq "n"} {
        set diffusion hvndiff; set channel hvnfet; set contact hvndc
    } else {
        set diffusion hvpdiff; set channel hvpfet; set contact hvpdc
    }
    set y1 [expr {$y0 + $finger}]
    set x1 [expr {$x0 + $fingers * $length + ($fingers + 1) * $sd}]
    rect $diffusion $x0 $y0 $x1 $y1

    # Draw source and drain stripes
    set stripes {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x0 + $k * ($sd + $length) + $sd / 2.0}]
        lappend stripes $xs
        rect $contact [expr {$xs - 0.08}] [expr {$y0 + 0.1}] [expr {$xs + 0.08}] [expr {$y1 - 0.1}]
        rect m1 [expr {$xs - 0.18}] [expr {$y0 + 0.05}] [expr {$xs + 0.18}] [expr {$y1 - 0.05}]
    }

    # Lower the strap under dummies, to keep it clear of their end caps
    set drop [expr {$dummies ? 0.2 : 0.0}]
    if {$side eq "t"} {
        set strap_low [expr {$y1 + 0.3 + $drop}]
        set end_cap [expr {$y0 - 0.25}]
    } else {
        set strap_low [expr {$y0 - 0.7 - $drop}]
        set end_cap [expr {$y1 + 0.25}]
    }
    set strap_high [expr {$strap_low + 0.4}]

    # Draw gates and strap
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        set g0 [expr {$x0 + $sd + $k * ($sd + $length)}]
        set g1 [expr {$g0 + $length}]
        rect $channel $g0 $y0 $g1 $y1
        if {$dummies && ($k == 0 || $k == $fingers - 1)} {
            set xg [expr {($g0 + $g1) / 2.0}]
            set xa [lindex $stripes $k]
            set xb [lindex $stripes [expr {$k + 1}]]
            if {$side eq "t"} {
                rect poly $g0 [expr {$y0 - 0.7}] $g1 [expr {$y1 + 0.25}]
                rect pc [expr {$xg - 0.14}] [expr {$y0 - 0.58}] [expr {$xg + 0.14}] [expr {$y0 - 0.42}]
                rect m1 [expr {$xa - 0.18}] [expr {$y0 - 0.65}] [expr {$xb + 0.18}] [expr {$y0 - 0.35}]
            } else {
                rect poly $g0 [expr {$y0 - 0.25}] $g1 [expr {$y1 + 0.7}]
                rect pc [expr {$xg - 0.14}] [expr {$y1 + 0.42}] [expr {$xg + 0.14}] [expr {$y1 + 0.58}]
                rect m1 [expr {$xa - 0.18}] [expr {$y1 + 0.35}] [expr {$xb + 0.18}] [expr {$y1 + 0.65}]
            }
            continue
        }
        lappend gates [expr {($g0 + $g1) / 2.0}]
        if {$side eq "t"} {
            rect poly $g0 $y1 $g1 $strap_high
            rect poly $g0 $end_cap $g1 $y0
        } else {
            rect poly $g0 $strap_low $g1 $y0
            rect poly $g0 $y1 $g1 $end_cap
        }
    }
    set strap_y [expr {($strap_low + $strap_high) / 2.0}]
    set half [expr {$length / 2.0}]
    set first [expr {[lindex $gates 0] - $half}]
    set last [expr {[lindex $gates end] + $half}]
    switch $contacts {
        all {
            rect poly $first $strap_low $last $strap_high
            foreach xg $gates {
                rect pc [expr {$xg - 0.14}] [expr {$strap_low + 0.12}] [expr {$xg + 0.14}] [expr {$strap_low + 0.28}]
            }
            rect m1 [expr {[lindex $gates 0] - 0.2}] [expr {$strap_low - 0.05}] \
                [expr {[lindex $gates end] + 0.2}] [expr {$strap_high + 0.05}]
            set xe [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
        }
        left {
            set xe [expr {$x0 - 0.55}]
            rect poly [expr {$x0 - 0.9}] $strap_low $last $strap_high
        }
        right {
            set xe [expr {$x1 + 0.55}]
            rect poly $first $strap_low [expr {$x1 + 0.9}] $strap_high
        }
        default {
            error "unknown gate contact $contacts"
        }
    }
    if {$contacts ne "all"} {
        rect pc [expr {$xe - 0.14}] [expr {$strap_low + 0.12}] [expr {$xe + 0.14}] [expr {$strap_low + 0.28}]
        rect m1 [expr {$xe - 0.25}] [expr {$strap_low - 0.05}] [expr {$xe + 0.25}] [expr {$strap_high + 0.05}]
    }
    return [list $stripes [list $xe $strap_y] $x1]
}

# Draw a cap_cmim with its Metal5 bottom plate; width along x, length along y
proc mim {x0 y0 w l} {
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    rect m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    rect m6 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# Make a resistor cell with the kit's generator and add the layers Magic leaves out
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0). Both
# are copied from the cell's pSD in its own GDS by KLayout, and the cell is read back
# read-only, so that its GDS is written unchanged and Magic still extracts the resistor.
proc resistor_cell {model width length} {
    global folder env
    set cell [magic::gencell_makecell sg13g2::$model w $width l $length \
        guard 0 bar 0 vias 0 full_metal 1 doports 0]
    load $cell
    set path $folder/$cell.gds
    gds write $path
    set layers {111}
    if {$model eq "rhigh"} {lappend layers 7}
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {set python $env(PYTHON_EXE)}
    exec -ignorestderr $python -c {
import sys
import klayout.db as db
path, layers = sys.argv[1], [int(n) for n in sys.argv[2:]]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
implant = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
if implant.is_empty():
    sys.exit(f"{path} has no pSD")
for number in layers:
    top.shapes(layout.layer(number, 0)).insert(implant)
layout.write(path)
} $path {*}$layers
    load dl_vi
    cellname delete $cell
    gds read $path
    if {[cellname list exists $cell] eq "0"} {error "$path did not read back"}
    cellname filepath $cell $folder
    return $cell
}

# Place a resistor cell along y, centred at (x, y)
# Returns the centres of its two head contacts, low end first.
proc resistor {name cell length x y} {
    box position [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    set head [expr {$length / 2.0 + 0.28}]
    return [list [expr {$y - $head}] [expr {$y + $head}]]
}

# Cover a head contact with Metal1
proc head {x y width} {
    set half [expr {$width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Make the resistor cells ahead of the top cell
puts "dl_vi: resistor cells"
cellname create dl_vi
load dl_vi
set r6_cell [resistor_cell rppd 1.0 32.0]
set r2_cell [resistor_cell rppd 0.5 26.5]
set r3_cell [resistor_cell rppd 2.0 2.5]
set r1_cell [resistor_cell rhigh 1.0 1.86]
load dl_vi
cellname filepath dl_vi $folder

# Set heights
# The rails, the nwell and vnt sit where the stage has them, so the row runs on into this tile.
set y_vss        {0.0 1.4}
set y_vdd        {44.2 45.9}
set y_nwell      36.4
set y_bottom     2.4
set y_mirror     7.5
set y_pair       27.4
set y_top        37.7
set y_icp        8.0
set y_ibias      10.8
set y_etail      11.6
set y_pref       12.4
set y_vnt        13.8
set y_etail_bar  30.2
set y_lower      34.6
set y_upper      35.8
set y_x          4.45
set y_vfloor     3.1

# Draw rails
puts "dl_vi: rails"
rect hvpsd 0 0.3 $width 1.1
rect hvpsc 0.3 0.5 [expr {$width - 0.3}] 0.9
rect m1 0 [lindex $y_vss 0] $width [lindex $y_vss 1]
rect m2 0 [lindex $y_vss 0] $width [lindex $y_vss 1]
rect m1 0 [lindex $y_vdd 0] $width $height
rect m2 0 [lindex $y_vdd 0] $width $height
for {set x 2.0} {$x < $width} {set x [expr {$x + 4.0}]} {
    stack $x 0.7 1 2
    stack $x [expr {$height - 0.85}] 1 2
}

# Place the PMOS row in its well
# M5 and M7 share one diffusion with dummies at both ends, and their drains run ABBA ABBA
# ABBA. The vnt drains stop on the upper bus and only the x drains cross it, which keeps
# vnt short. The buses keep 0.8 um apart to hold their coupling down.
puts "dl_vi: pmos row"
set x_nwell 43.6
rect nwell 0 $y_nwell $x_nwell $height
set y_tap [expr {[lindex $y_vdd 0] + 0.3}]
rect hvnsd 0.7 $y_tap [expr {$x_nwell - 0.7}] [expr {$y_tap + 0.6}]
rect hvnsc 1.0 [expr {$y_tap + 0.15}] [expr {$x_nwell - 1.0}] [expr {$y_tap + 0.45}]

lassign [mos p 1.6 $y_top 5.0 0.5 26 b right 1] stripes gate
set drains_x {}
set drains_vnt {}
foreach k {0 1 3 5 7 9 11 13 15 17 19 21 23 25 26} {
    riser1 [lindex $stripes $k] [expr {$y_top + 4.95}] [lindex $y_vdd 0]
}
foreach group {A B B A A B B A A B B A} k {2 4 6 8 10 12 14 16 18 20 22 24} {
    set xs [lindex $stripes $k]
    if {$group eq "A"} {
        riser1 $xs $y_lower [expr {$y_top + 0.1}]
        square via1 $xs [expr {$y_lower + 0.2}] 0.26
        lappend drains_x $xs
    } else {
        riser1 $xs $y_upper [expr {$y_top + 0.1}]
        square via1 $xs [expr {$y_upper + 0.2}] 0.26
        lappend drains_vnt $xs
    }
}
set x_riser_x 29.6
set x_riser_vnt 0.9
track $y_lower [lindex $drains_x 0] $x_riser_x
track $y_upper $x_riser_vnt [lindex $drains_vnt end]
lassign $gate x_gate_g y_gate_g
rect m1 [expr {$x_gate_g - 0.25}] $y_upper [expr {$x_gate_g + 0.25}] $y_gate_g
square via1 $x_gate_g [expr {$y_upper + 0.2}] 0.26

# Place the pd mirror M3 and M4
lassign [mos p 33.0 $y_top 4.0 0.5 2 b right] stripes gate
lassign $stripes x_pd x_vdd_m34 x_g
riser1 $x_vdd_m34 [expr {$y_top + 3.95}] [lindex $y_vdd 0]
lassign $gate x_gate_pd y_gate_pd
rect m1 [expr {$x_gate_pd - 0.25}] $y_lower [expr {$x_gate_pd + 0.25}] $y_gate_pd
square via1 $x_gate_pd [expr {$y_lower + 0.2}] 0.26
square via1 $x_pd [expr {$y_lower + 0.2}] 0.26
square via1 $x_g [expr {$y_upper + 0.2}] 0.26
track $y_lower $x_pd $x_gate_pd

# Place the floor mirror M18 and M19
lassign [mos p 38.6 $y_top 2.0 1.0 2 b left] stripes gate
lassign $stripes x_pref x_vdd_m1819 x_vfloor
riser1 $x_vdd_m1819 [expr {$y_top + 1.95}] [lindex $y_vdd 0]
lassign $gate x_gate_pref y_gate_pref
rect m1 [expr {$x_gate_pref - 0.25}] [expr {$y_gate_pref - 0.25}] [expr {$x_pref + 0.18}] [expr {$y_gate_pref + 0.25}]
riser1 $x_pref $y_lower [expr {$y_top + 0.1}]
square via1 $x_pref [expr {$y_lower + 0.2}] 0.26
set x_riser_pref 43.0
track $y_lower $x_pref $x_riser_pref
square via2 $x_riser_pref [expr {$y_lower + 0.2}] 0.26

# Place the error pair
# M15 and M14 share a diffusion whose drains line up under the pd and g stripes of M3 and
# M4, so that those nets drop straight down in Metal1.
puts "dl_vi: amplifier pair"
set x0_pair [expr {$x_pd - 0.31 - 1.12}]
lassign [mos n $x0_pair $y_pair 6.0 0.5 2 b left] stripes gate_m15
set stripes_pair $stripes
set x0_m14 [lindex $stripes 2]
# M14 continues the same diffusion from the shared source stripe
lassign [mos n [expr {$x0_m14 - 0.31}] $y_pair 6.0 0.5 2 b right] stripes gate_m14
lappend stripes_pair {*}[lrange $stripes 1 end]
lassign [mos n 38.6 $y_pair 6.0 0.5 2 b right] stripes gate_m16
lappend stripes_pair {*}$stripes
lassign $stripes_pair et0 pd_pair et1 g_pair et2 et3 g_m16 et4
riser1 $pd_pair [expr {$y_pair + 5.95}] [expr {$y_top + 0.1}]
riser1 $g_pair [expr {$y_pair + 5.95}] [expr {$y_top + 0.1}]
riser1 $g_m16 [expr {$y_pair + 5.95}] [expr {$y_upper + 0.4}]
square via1 $g_m16 [expr {$y_upper + 0.2}] 0.26
foreach xs [list $et0 $et1 $et2 $et3 $et4] {
    square via1 $xs [expr {$y_etail_bar + 0.2}] 0.26
}
set x_riser_etail 30.5
track $y_etail_bar $x_riser_etail $et4
square via2 $x_riser_etail [expr {$y_etail_bar + 0.2}] 0.26

# Tie the substrate under the error pair
# The pair is too far from the bottom rail for LU.b, so a tap row is fed from the rail by a
# Metal1 strap clear of the bottom row.
set y_tie 24.6
set x_tie {28.0 41.4}
rect hvpsd [lindex $x_tie 0] $y_tie [lindex $x_tie 1] [expr {$y_tie + 0.8}]
rect hvpsc [expr {[lindex $x_tie 0] + 0.3}] [expr {$y_tie + 0.2}] [expr {[lindex $x_tie 1] - 0.3}] [expr {$y_tie + 0.6}]
rect m1 [lindex $x_tie 0] [expr {$y_tie - 0.1}] [lindex $x_tie 1] [expr {$y_tie + 0.9}]
riser1 [expr {[lindex $x_tie 0] + 0.2}] [lindex $y_vss 1] $y_tie

# Join g on the upper bus, out to the head of R3
set x_r3 46.0
set y_r3 38.5
set r3_head [expr {2.5 / 2.0 + 0.28}]
set x_r3_g [expr {$x_r3 - $r3_head}]
set x_r3_gz [expr {$x_r3 + $r3_head}]
track $y_upper $x_gate_g $x_r3_g

# Take vfloor straight down from M19 through the M16 gate contact
riser1 $x_vfloor [expr {$y_top + 0.1}] $y_vfloor
square via1 $x_vfloor [expr {$y_vfloor + 0.2}] 0.26

# Take x down from the lower bus to the M15 gate
lassign $gate_m15 x_gate_x y_gate_x
square via2 $x_riser_x [expr {$y_lower + 0.2}] 0.26
riser3 $x_riser_x [expr {$y_x + 0.2}] [expr {$y_lower + 0.2}]
square via2 $x_riser_x $y_gate_x 0.26
rect m2 [expr {$x_riser_x - 0.2}] [expr {$y_gate_x - 0.2}] [expr {$x_gate_x + 0.2}] [expr {$y_gate_x + 0.2}]
square via1 $x_gate_x $y_gate_x 0.26

# Bring vctrl up from the bottom edge to the M14 gate
lassign $gate_m14 x_vctrl y_gate_vctrl
riser3 $x_vctrl 0.2 $y_gate_vctrl
stack $x_vctrl $y_gate_vctrl 1 3

# Place the bottom row
puts "dl_vi: nmos row"

# M8 and M9 to M12 sit up against the vnt line, with their straps right under it, so vnt
# needs no Metal1 risers. The icp_ref drains go down to a bus below.
lassign [mos n 1.6 $y_mirror 6.0 0.5 4 t left] stripes gate
sources $stripes {0 2 4} [expr {$y_mirror + 1.0}]
foreach k {1 3} {drop [lindex $stripes $k] [expr {$y_mirror + 5.0}] $y_vnt}
square via1 {*}$gate 0.26

lassign [mos n 8.0 [expr {$y_mirror + 3.0}] 3.0 0.5 4 t left] stripes gate
sources $stripes {0 2 4} [expr {$y_mirror + 4.0}]
set icp {}
foreach k {1 3} {
    riser1 [lindex $stripes $k] $y_icp [expr {$y_mirror + 4.0}]
    square via1 [lindex $stripes $k] [expr {$y_icp + 0.2}] 0.26
    lappend icp [lindex $stripes $k]
}
square via1 {*}$gate 0.26
set x_vnt_end [lindex $gate 0]
track $y_icp {*}$icp
set x_icp [lindex $stripes 2]
square via2 $x_icp [expr {$y_icp + 0.2}] 0.26
riser3 $x_icp 0.2 [expr {$y_icp + 0.2}]

lassign [mos n 14.4 $y_bottom 4.0 1.0 2 t left] stripes gate
sources $stripes {0 2} [expr {$y_bottom + 1.0}]
drop [lindex $stripes 1] [expr {$y_bottom + 3.0}] $y_ibias
drop [lindex $gate 0] [lindex $gate 1] $y_ibias
set x_ibias_start [lindex $gate 0]
set x_ibias [expr {[lindex $stripes 1] - 0.8}]
square via2 $x_ibias [expr {$y_ibias + 0.2}] 0.26
riser3 $x_ibias 0.2 [expr {$y_ibias + 0.2}]

lassign [mos n 19.6 $y_bottom 6.0 1.0 2 t left] stripes gate
sources $stripes {0 2} [expr {$y_bottom + 1.0}]
drop [lindex $stripes 1] [expr {$y_bottom + 5.0}] $y_etail
drop [lindex $gate 0] [lindex $gate 1] $y_ibias
track $y_etail [lindex $stripes 1] $x_riser_etail
square via2 $x_riser_etail [expr {$y_etail + 0.2}] 0.26
riser3 $x_riser_etail [expr {$y_etail + 0.2}] [expr {$y_etail_bar + 0.2}]

lassign [mos n 24.8 $y_bottom 2.0 1.0 1 t left] stripes gate
sources $stripes {0} [expr {$y_bottom + 1.0}]
drop [lindex $stripes 1] [expr {$y_bottom + 1.0}] $y_pref
drop [lindex $gate 0] [lindex $gate 1] $y_ibias
track $y_ibias $x_ibias_start [lindex $gate 0]
track $y_pref [lindex $stripes 1] $x_riser_pref
square via2 $x_riser_pref [expr {$y_pref + 0.2}] 0.26
riser3 $x_riser_pref [expr {$y_pref + 0.2}] [expr {$y_lower + 0.2}]

# Take vnt from the drain bus down the left side to the stage's vnt height
square via2 $x_riser_vnt [expr {$y_upper + 0.2}] 0.26
riser3 $x_riser_vnt [expr {$y_vnt + 0.2}] [expr {$y_upper + 0.2}]
square via2 $x_riser_vnt [expr {$y_vnt + 0.2}] 0.26
rect m2 0 $y_vnt [expr {$x_vnt_end + 0.2}] [expr {$y_vnt + 0.4}]

# Place the resistors
# R6 and R2 are each two equal straight pieces in series, joined at the top, because
# neither fits the tile's height in one piece.
puts "dl_vi: resistors"
set y_base 1.9
set x_r1 40.5
set x_r6 {44.3 46.2}
set x_r2 {47.85 49.25}
set y_r6 [expr {$y_base + 16.0 + 0.61}]
set y_r2 [expr {$y_base + 13.25 + 0.61}]
set y_r1 [expr {$y_base + 0.93 + 0.61}]
lassign [resistor R1 $r1_cell 1.86 $x_r1 $y_r1] r1_low r1_high
lassign [resistor R6a $r6_cell 32.0 [lindex $x_r6 0] $y_r6] r6_low r6_high
resistor R6b $r6_cell 32.0 [lindex $x_r6 1] $y_r6
lassign [resistor R2a $r2_cell 26.5 [lindex $x_r2 0] $y_r2] r2_low r2_high
resistor R2b $r2_cell 26.5 [lindex $x_r2 1] $y_r2

# Cover the heads and join each pair at the top
foreach {x w low high} [list $x_r1 1.0 $r1_low $r1_high \
        [lindex $x_r6 0] 1.0 $r6_low $r6_high [lindex $x_r6 1] 1.0 $r6_low $r6_high \
        [lindex $x_r2 0] 0.5 $r2_low $r2_high [lindex $x_r2 1] 0.5 $r2_low $r2_high] {
    head $x $low $w
    head $x $high $w
}
rect m1 [expr {[lindex $x_r6 0] - 0.5}] [expr {$r6_high - 0.2}] [expr {[lindex $x_r6 1] + 0.5}] [expr {$r6_high + 0.2}]
rect m1 [expr {[lindex $x_r2 0] - 0.25}] [expr {$r2_high - 0.2}] [expr {[lindex $x_r2 1] + 0.25}] [expr {$r2_high + 0.2}]

# Tie the vss ends to the rail; every lower head sits at one height
foreach {x w} [list $x_r1 1.0 [lindex $x_r6 1] 1.0 [lindex $x_r2 0] 0.5] {
    rect m1 [expr {$x - $w / 2.0}] [lindex $y_vss 1] [expr {$x + $w / 2.0}] [expr {$r6_low + 0.2}]
}

# Join x to R1 and R6
# The x bus takes R1's upper head on its way and drops left of R6a to its lower head, so
# no metal lies on R6a's body.
set x_gap 43.3
square via2 $x_riser_x [expr {$y_x + 0.2}] 0.26
track $y_x $x_riser_x $x_gap
square via1 $x_r1 [expr {$y_x + 0.2}] 0.26
rect m1 [expr {$x_r1 - 0.5}] [expr {$r1_high - 0.2}] [expr {$x_r1 + 0.5}] [expr {$y_x + 0.4}]
square via1 $x_gap [expr {$y_x + 0.2}] 0.26
rect m1 [expr {$x_gap - 0.2}] [expr {$r6_low - 0.2}] [expr {$x_gap + 0.2}] [expr {$y_x + 0.4}]
rect m1 [expr {$x_gap - 0.2}] [expr {$r6_low - 0.2}] [lindex $x_r6 0] [expr {$r6_low + 0.2}]

# Join vfloor to R2 from the right
set x_edge_vfloor 50.1
track $y_vfloor $x_vfloor $x_edge_vfloor
square via1 $x_edge_vfloor [expr {$y_vfloor + 0.2}] 0.26
rect m1 [expr {$x_edge_vfloor - 0.2}] [expr {$r2_low - 0.2}] [expr {$x_edge_vfloor + 0.2}] [expr {$y_vfloor + 0.4}]
rect m1 [lindex $x_r2 1] [expr {$r2_low - 0.2}] [expr {$x_edge_vfloor + 0.2}] [expr {$r2_low + 0.2}]

# Place the compensation resistor R3 along x, right of the well
box position [um $x_r3] [um $y_r3]
getcell $r3_cell 90 child 0 0
identify R3
foreach x [list $x_r3_g $x_r3_gz] {
    rect m1 [expr {$x - 0.2}] [expr {$y_r3 - 1.0}] [expr {$x + 0.2}] [expr {$y_r3 + 1.0}]
}
square via1 $x_r3_g [expr {$y_upper + 0.2}] 0.26
rect m1 [expr {$x_r3_g - 0.2}] $y_upper [expr {$x_r3_g + 0.2}] $y_r3

# Draw C1 over the pair and the resistors
# The top plate (gz) leaves over the MIM's top edge to a stack on R3, because TopMetal1
# must keep 0.6 um from a MIM it does not cover and Via4 0.81 um.
puts "dl_vi: capacitor"
set x_mim 31.4
set y_mim 15.5
mim $x_mim $y_mim 18.5 18.5
rect m6 [expr {$x_r3_gz - 1.0}] [expr {$y_mim + 14.0}] [expr {$x_r3_gz + 1.0}] [expr {$y_r3 + 0.82}]
stack $x_r3_gz $y_r3 1 6

# Tie the bottom plate to the vdd25 rail
set x_tab 49.6
rect m5 [expr {$x_tab - 0.6}] [expr {$y_mim + 18.0}] [expr {$x_tab + 0.6}] [expr {$height - 0.4}]
stack $x_tab [expr {$height - 0.85}] 2 5

# Label ports
set edge 0.5
pin vctrl 1 m3 [expr {$x_vctrl - 0.2}] 0 [expr {$x_vctrl + 0.2}] $edge
pin ibias 2 m3 [expr {$x_ibias - 0.2}] 0 [expr {$x_ibias + 0.2}] $edge
pin icp_ref 3 m3 [expr {$x_icp - 0.2}] 0 [expr {$x_icp + 0.2}] $edge
pin vdd25 4 m1 0 [lindex $y_vdd 0] $edge $height
pin vss 5 m1 0 [lindex $y_vss 0] $edge [lindex $y_vss 1]
pin vnt 6 m2 0 $y_vnt $edge [expr {$y_vnt + 0.4}]

# Mark the abutment frame
units internal
box 0 0 [expr {int(round($width * 200))}] [expr {int(round($height * 200))}]
property FIXED_BBOX [box values]
units microns

# Save and write GDS
puts "dl_vi: writing build/layout/dl_vi.mag and dl_vi.gds"
select top cell
writeall force dl_vi $r6_cell $r2_cell $r3_cell $r1_cell
gds write dl_vi.gds
foreach file [list dl_vi.mag dl_vi.gds $r6_cell.mag $r2_cell.mag $r3_cell.mag $r1_cell.mag] {
    if {![file exists $file] || [file size $file] == 0} {error "$file was not written"}
}
puts "dl_vi: [format {%.1f x %.1f um} $width $height]"

} message]

if {$failed} {
    puts stderr "dl_vi: $message"
    exit 1
}
puts "dl_vi: done"
quit -noprompt
