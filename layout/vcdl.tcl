# Delay line assembly

namespace eval vcdl {
    variable folder build/layout
    variable leaves {dl_stage dl_tap_mid dl_tap_pfd dl_replica dl_vi}

    # Row of stages, with the low-pass column at its start
    variable column 18.0
    variable pitch 64.0
    variable stages 10
    variable stage_height 45.9

    # Stage rails and buses, in the stage's own y
    variable vss_bottom {0.0 1.4}
    variable vss_middle {21.8 23.0}
    variable vdd_rail {44.2 45.9}
    variable bands {11.2 12.0 12.8}
    variable vnt_rail 13.8
    variable vpb_rail 35.6
    variable in_p_rail 23.8
    variable in_n_rail 26.2

    # Low-pass column
    variable resistor {1.0 3.5}
    variable resistor_x 4.0
    variable resistor_cell {}
    variable sin_p_stack 9.0
    variable sin_n_stack 14.2
    variable filter_cap 5.5

    # Taps above their stages, in the stage's own x
    variable tap_x 19.5
    variable tap_bottom 47.3
    variable tap_height 21.4
    variable tap_rails {vss {0.0 1.2} ibias {6.35 6.95} vdd25 {18.05 19.45}}
    variable riser {p 28.4 n 35.6}
    variable tap_out {p 31.2 n 32.8}
    variable phase_clearance 1.0
    variable vdd_drop 4.0
    variable vss_drop {0.8 2.2}
    variable line_width 0.4

    # Dummy loads of the middle taps on a Metal5 vss strap
    variable dummy_x {p 25.0 n 39.0}
    variable dummy_stack_y 70.0
    variable dummy_bottom 72.0
    variable dummy_cap 2.6
    variable top 76.0

    # Replica past the row's end, in its own coordinates
    variable replica_gap 3.0
    variable replica_width 38.2
    variable replica_vdd {20.3 21.5}
    variable replica_gate_y 8.65
    variable replica_vnt_x 1.2
    variable replica_ibias_x 32.5
    variable replica_vpb {30.5 12.65}
    variable vnt_drop 1.2

    # Voltage-to-current cell past the replica, its pins on its bottom edge
    variable vi_gap 2.0
    variable ibias_track 0.7
}

proc vcdl::log {text} {
    puts stdout "vcdl: $text"
    flush stdout
}

proc vcdl::um {value} {
    return [format %.3fum $value]
}

proc vcdl::rect {layer x1 y1 x2 y2} {
    box [vcdl::um $x1] [vcdl::um $y1] [vcdl::um $x2] [vcdl::um $y2]
    paint $layer
}

proc vcdl::square {layer x y size} {
    set half [expr {$size / 2.0}]
    vcdl::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal to another (1 is Metal1, 6 is TopMetal1)
proc vcdl::stack {x y from to} {
    set metals {- m1 m2 m3 m4 m5 m6}
    set vias {- via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            vcdl::square m5 $x $y 0.82
            vcdl::square m6 $x $y 1.64
            vcdl::square via5 $x $y 0.62
        } else {
            vcdl::square [lindex $metals $level] $x $y 0.40
            vcdl::square [lindex $metals [expr {$level + 1}]] $x $y 0.40
            vcdl::square [lindex $vias $level] $x $y 0.26
        }
    }
}

# Draw a cap_cmim with its Metal5 bottom plate; width along x, length along y
proc vcdl::mim {x0 y0 w l} {
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    vcdl::rect m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    vcdl::rect m6 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    vcdl::rect mimcap $x0 $y0 $x1 $y1
    vcdl::rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

proc vcdl::pin {name index layer x1 y1 x2 y2} {
    vcdl::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc vcdl::port_index {name} {
    set order {in_p in_n}
    foreach phase {0 1 2 3 4 5 6 7 8} {
        lappend order ph${phase}_p ph${phase}_n
    }
    lappend order tap0_p tap0_n tap8_p tap8_n vctrl band_h0 band_h1 band_h2 icp_ref ibias vdd25 vss
    return [expr {[lsearch -exact $order $name] + 1}]
}

proc vcdl::stage_x {index} {
    variable column
    variable pitch
    return [expr {$column + $index * $pitch}]
}

# Make the filter's rppd from the kit's generator and read it back from its own GDS
# Magic writes rppd without EXTBlock and a .mag keeps no mask hints, so the cell is written
# with the hints and read back read-only, which copies its GDS unchanged.
proc vcdl::make_resistor {} {
    variable folder
    variable resistor
    variable resistor_cell

    lassign $resistor width length
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length guard 0 bar 0 vias 0 full_metal 1 doports 0]
    set half_width [expr {$width / 2.0}]
    set half_length [expr {$length / 2.0}]
    set implant [list [expr {-$half_width - 0.18}] [expr {-$half_length - 0.61}] [expr {$half_width + 0.18}] [expr {$half_length + 0.61}]]
    set salicide [list [expr {-$half_width - 0.2}] [expr {-$half_length}] [expr {$half_width + 0.2}] $half_length]
    load $cell
    property MASKHINTS_EXTBLOCK [concat $implant $salicide]
    set path [file normalize $folder/$cell.gds]
    gds write $path
    load vcdl
    cellname delete $cell
    gds read $path
    cellname filepath $cell $folder
    load vcdl
    box values 0 0 0 0
    set resistor_cell $cell
}

# Place the filter's rppd turned along x and return its two heads
proc vcdl::place_resistor {name x y} {
    variable resistor
    variable resistor_cell

    lassign $resistor width length
    box position [vcdl::um $x] [vcdl::um $y]
    getcell $resistor_cell 90 child 0 0
    identify $name
    set head [expr {$length / 2.0 + 0.28}]
    set half_width [expr {$width / 2.0}]
    set heads [list [expr {$x - $head}] [expr {$x + $head}]]
    foreach end $heads {
        vcdl::rect m1 [expr {$end - 0.2}] [expr {$y - $half_width}] [expr {$end + 0.2}] [expr {$y + $half_width}]
    }
    return $heads
}

proc vcdl::place {cell name x y} {
    box position [vcdl::um $x] [vcdl::um $y]
    getcell $cell child 0 0
    identify $name
    if {$name ni [cellname list childinst vcdl]} {
        error "$cell was not placed as $name"
    }
}

proc vcdl::row {} {
    variable stages
    for {set index 0} {$index < $stages} {incr index} {
        vcdl::place dl_stage Xs$index [vcdl::stage_x $index] 0
    }
}

# Low-pass ahead of stage 0, ports on the left edge
proc vcdl::filter {} {
    variable column
    variable vss_bottom
    variable vss_middle
    variable vdd_rail
    variable bands
    variable in_p_rail
    variable in_n_rail
    variable resistor_x
    variable sin_p_stack
    variable sin_n_stack
    variable filter_cap

    # Carry the supplies and bands to the left edge
    foreach rail [list $vss_bottom $vss_middle $vdd_rail] {
        vcdl::rect m1 0 {*}[lindex $rail 0] $column [lindex $rail 1]
        vcdl::rect m2 0 {*}[lindex $rail 0] $column [lindex $rail 1]
    }
    foreach y $bands {
        vcdl::rect m2 0 $y $column [expr {$y + 0.4}]
    }

    # Place the resistors on the input buses
    set edge 0.5
    foreach side {p n} y_rail [list $in_p_rail $in_n_rail] stack_x [list $sin_p_stack $sin_n_stack] {
        set y [expr {$y_rail + 0.2}]
        lassign [vcdl::place_resistor XRf0$side $resistor_x $y] left right
        vcdl::rect m2 0 $y_rail [expr {$left + 0.2}] [expr {$y_rail + 0.4}]
        vcdl::rect m2 [expr {$right - 0.2}] $y_rail $column [expr {$y_rail + 0.4}]
        vcdl::square via1 $left $y 0.26
        vcdl::square via1 $right $y 0.26
        vcdl::pin in_$side [vcdl::port_index in_$side] m2 0 $y_rail $edge [expr {$y_rail + 0.4}]
        vcdl::stack $stack_x $y 2 6
    }

    # Hang the capacitors below on TopMetal1 strips
    # The n capacitor sits under the p one, so its strip keeps 1.64 um (TM1.b) from the p top plate.
    set half [expr {$filter_cap / 2.0}]
    set p_bottom 13.0
    set n_bottom 5.0
    vcdl::mim [expr {$sin_p_stack - $half}] $p_bottom $filter_cap $filter_cap
    vcdl::mim [expr {$sin_n_stack - $half}] $n_bottom $filter_cap $filter_cap
    vcdl::rect m6 [expr {$sin_p_stack - 0.82}] [expr {$p_bottom + $filter_cap - 0.2}] \
        [expr {$sin_p_stack + 0.82}] [expr {$in_p_rail + 0.2}]
    vcdl::rect m6 [expr {$sin_n_stack - 0.82}] [expr {$n_bottom + $filter_cap - 0.2}] \
        [expr {$sin_n_stack + 0.82}] [expr {$in_n_rail + 0.2}]

    # Tie the bottom plates to the vss rails
    set p_tab [expr {$sin_p_stack - $half + 0.25}]
    vcdl::rect m5 [expr {$p_tab - 0.5}] [expr {$p_bottom + $filter_cap}] [expr {$p_tab + 0.5}] [expr {[lindex $vss_middle 0] + 1.0}]
    vcdl::stack $p_tab [expr {[lindex $vss_middle 0] + 0.6}] 1 5
    set n_tab [expr {$sin_n_stack + $half - 0.75}]
    vcdl::rect m5 [expr {$n_tab - 0.5}] 0.5 [expr {$n_tab + 0.5}] $n_bottom
    vcdl::stack $n_tab 0.7 1 5

    # Label the left edge
    foreach name {band_h0 band_h1 band_h2} y $bands {
        vcdl::pin $name [vcdl::port_index $name] m2 0 $y $edge [expr {$y + 0.4}]
    }
    vcdl::pin vdd25 [vcdl::port_index vdd25] m1 0 {*}[lindex $vdd_rail 0] $edge [lindex $vdd_rail 1]
    vcdl::pin vss [vcdl::port_index vss] m1 0 {*}[lindex $vss_bottom 0] $edge [lindex $vss_bottom 1]
}

proc vcdl::tap_cell {index} {
    return [expr {$index == 0 || $index == 8 ? "dl_tap_pfd" : "dl_tap_mid"}]
}

# Taps, their rails and the phase lines up to the top edge
proc vcdl::taps {} {
    variable stages
    variable stage_height
    variable vss_bottom
    variable vdd_rail
    variable tap_x
    variable tap_bottom
    variable tap_height
    variable tap_rails
    variable riser
    variable tap_out
    variable phase_clearance
    variable vdd_drop
    variable vss_drop
    variable line_width
    variable dummy_x
    variable dummy_stack_y
    variable dummy_bottom
    variable dummy_cap
    variable top
    variable replica_ibias_x

    set half [expr {$line_width / 2.0}]
    set tap_in {}
    foreach side {p n} {
        dict set tap_in $side [vcdl::pin_centre dl_tap_mid in_$side]
    }
    set row_left [vcdl::stage_x 0]
    set row_right [vcdl::stage_x $stages]
    set tap_top [expr {$tap_bottom + $tap_height}]
    set strap_bottom [expr {$dummy_bottom - 0.6}]
    set strap_top [expr {$dummy_bottom + $dummy_cap + 0.6}]

    # Strap the tap rails along the row; ibias runs on to the left edge as its port
    set strap_left [expr {$row_left - [lindex $vss_drop 0]}]
    set strap_right [expr {$row_right + [lindex $vss_drop 1]}]
    dict for {net span} $tap_rails {
        lassign $span low high
        set left [expr {$net eq "ibias" ? 0 : $strap_left - 0.5}]
        set right [expr {$net eq "ibias" ? [vcdl::replica_x] + $replica_ibias_x + 0.5 : $strap_right + 0.5}]
        vcdl::rect m1 $left [expr {$tap_bottom + $low}] $right [expr {$tap_bottom + $high}]
    }
    lassign [dict get $tap_rails ibias] low high
    vcdl::pin ibias [vcdl::port_index ibias] m1 0 [expr {$tap_bottom + $low}] 0.5 [expr {$tap_bottom + $high}]

    # Draw the Metal5 vss strap that carries the dummy capacitors
    # The strap is cut around each tap's phase lines, which pass it on Metal5, and every piece
    # keeps one of the stage boundaries or row ends where it is tied to the tap rail.
    set piece_left [expr {$strap_left - 0.5}]
    for {set index 0} {$index < 9} {incr index} {
        set x0 [vcdl::stage_x $index]
        set cut_left [expr {$x0 + [dict get $riser p] - $phase_clearance}]
        vcdl::rect m5 $piece_left $strap_bottom $cut_left $strap_top
        set piece_left [expr {$x0 + [dict get $riser n] + $phase_clearance}]
    }
    vcdl::rect m5 $piece_left $strap_bottom [expr {$strap_right + 0.5}] $strap_top

    # Tie the tap rail to the dummy strap at every inner stage boundary
    set tap_vss [expr {$tap_bottom + [tcl::mathop::+ {*}[dict get $tap_rails vss]] / 2.0}]
    set strap_middle [expr {($strap_bottom + $strap_top) / 2.0}]
    for {set index 1} {$index < $stages} {incr index} {
        set x [vcdl::stage_x $index]
        vcdl::rect m3 [expr {$x - 0.3}] [expr {$tap_vss - 0.25}] [expr {$x + 0.3}] [expr {$strap_middle + 0.25}]
        vcdl::stack $x $tap_vss 1 3
        vcdl::stack $x $strap_middle 3 5
    }

    # Drop both to the row's bottom rail just outside the row
    # The stage draws Metal3 up to its side edges, so no drop crosses a stage.
    set rail_middle [expr {[tcl::mathop::+ {*}$vss_bottom] / 2.0}]
    foreach x [list $strap_left $strap_right] {
        vcdl::rect m3 [expr {$x - 0.3}] [expr {$rail_middle - 0.25}] [expr {$x + 0.3}] [expr {$strap_middle + 0.25}]
        vcdl::stack $x $rail_middle 1 3
        vcdl::stack $x $tap_vss 1 3
        vcdl::stack $x $strap_middle 3 5
    }

    for {set index 0} {$index < 9} {incr index} {
        set x0 [vcdl::stage_x $index]
        vcdl::place [vcdl::tap_cell $index] Xt$index [expr {$x0 + $tap_x}] $tap_bottom

        # Join the tap's vdd25 rail to the stage's
        set x [expr {$x0 + $vdd_drop}]
        set stage_vdd [expr {[lindex $vdd_rail 0] + 0.85}]
        set tap_vdd [expr {$tap_bottom + [tcl::mathop::+ {*}[dict get $tap_rails vdd25]] / 2.0}]
        vcdl::rect m3 [expr {$x - 0.2}] [expr {$stage_vdd - 0.2}] [expr {$x + 0.2}] [expr {$tap_vdd + 0.2}]
        vcdl::stack $x $stage_vdd 2 3
        vcdl::stack $x $tap_vdd 1 3

        # Lift the stage's outputs on Metal5 straight over the tap and drop them onto its input risers
        foreach side {p n} {
            set net ph${index}_$side
            set xr [expr {$x0 + [dict get $riser $side]}]
            lassign [dict get $tap_in $side] xi yi
            set xi [expr {$x0 + $tap_x + $xi}]
            set yi [expr {$tap_bottom + $yi}]
            vcdl::rect m5 [expr {$xr - $half}] $stage_height [expr {$xr + $half}] $top
            vcdl::stack $xi $yi 3 5
            vcdl::rect m5 [expr {min($xr, $xi) - $half}] [expr {$yi - $half}] [expr {max($xr, $xi) + $half}] [expr {$yi + $half}]
            vcdl::pin $net [vcdl::port_index $net] m5 [expr {$xr - $half}] [expr {$top - 0.5}] [expr {$xr + $half}] $top
        }

        # Take the detector's taps to the top edge and the others to their dummy capacitors
        foreach side {p n} {
            set xo [expr {$x0 + [dict get $tap_out $side]}]
            if {$index == 0 || $index == 8} {
                set net tap${index}_$side
                vcdl::rect m3 [expr {$xo - 0.25}] $tap_top [expr {$xo + 0.25}] $top
                vcdl::pin $net [vcdl::port_index $net] m3 [expr {$xo - 0.25}] [expr {$top - 0.5}] [expr {$xo + 0.25}] $top
                continue
            }
            set xd [expr {$x0 + [dict get $dummy_x $side]}]
            vcdl::rect m3 [expr {$xo - 0.25}] $tap_top [expr {$xo + 0.25}] [expr {$dummy_stack_y + 0.25}]
            vcdl::rect m3 [expr {min($xo, $xd) - 0.25}] [expr {$dummy_stack_y - 0.25}] [expr {max($xo, $xd) + 0.25}] [expr {$dummy_stack_y + 0.25}]
            vcdl::stack $xd $dummy_stack_y 3 6
            set cap_left [expr {$xd - $dummy_cap / 2.0}]
            vcdl::mim $cap_left $dummy_bottom $dummy_cap $dummy_cap
            vcdl::rect m6 [expr {$xd - 0.82}] $dummy_stack_y [expr {$xd + 0.82}] [expr {$dummy_bottom + 0.2}]
        }
    }
}

proc vcdl::replica_x {} {
    variable stages
    variable replica_gap
    return [expr {[vcdl::stage_x $stages] + $replica_gap}]
}

# Replica bias past the row's end, joined to the row's rails
proc vcdl::bias {} {
    variable stages
    variable vss_bottom
    variable vdd_rail
    variable vnt_rail
    variable vpb_rail
    variable tap_bottom
    variable tap_rails
    variable replica_width
    variable replica_vdd
    variable replica_gate_y
    variable replica_vnt_x
    variable replica_ibias_x
    variable replica_vpb
    variable vnt_drop

    set row_right [vcdl::stage_x $stages]
    set x0 [vcdl::replica_x]
    set right [expr {$x0 + $replica_width}]
    vcdl::place dl_replica Xrep $x0 0

    # Bridge vss and carry vdd25 over the replica, down its right edge to its own rail
    vcdl::rect m1 $row_right 0 $x0 1.2
    vcdl::rect m1 $row_right {*}[lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
    vcdl::rect m2 $row_right {*}[lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
    vcdl::rect m1 [expr {$right - 1.0}] [lindex $replica_vdd 0] $right [lindex $vdd_rail 1]

    # Take vpb from the replica's track up to the row's rail
    lassign $replica_vpb x y
    set x [expr {$x0 + $x}]
    set y_rail [expr {$vpb_rail + 0.2}]
    vcdl::stack $x $y 2 3
    vcdl::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y_rail + 0.2}]
    vcdl::stack $x $y_rail 2 3
    vcdl::rect m2 $row_right $vpb_rail [expr {$x + 0.2}] [expr {$vpb_rail + 0.4}]

    # Run vnt down the gap to the replica's tail gate
    set x [expr {$row_right + $vnt_drop}]
    set x_gate [expr {$x0 + $replica_vnt_x}]
    vcdl::rect m2 $row_right $vnt_rail [expr {$x + 0.2}] [expr {$vnt_rail + 0.4}]
    vcdl::rect m2 [expr {$x - 0.2}] [expr {$replica_gate_y - 0.3}] [expr {$x + 0.2}] [expr {$vnt_rail + 0.4}]
    vcdl::rect m2 [expr {$x - 0.2}] [expr {$replica_gate_y - 0.3}] [expr {$x_gate + 0.2}] [expr {$replica_gate_y + 0.3}]
    vcdl::stack $x_gate $replica_gate_y 1 2

    # Lift ibias from the replica's sinks to the taps' rail
    set x [expr {$x0 + $replica_ibias_x}]
    set y_tap [expr {$tap_bottom + [tcl::mathop::+ {*}[dict get $tap_rails ibias]] / 2.0}]
    vcdl::stack $x $replica_gate_y 1 3
    vcdl::rect m3 [expr {$x - 0.2}] [expr {$replica_gate_y - 0.2}] [expr {$x + 0.2}] [expr {$y_tap + 0.2}]
    vcdl::stack $x $y_tap 1 3
}

proc vcdl::vi_x {} {
    variable replica_width
    variable vi_gap
    return [expr {[vcdl::replica_x] + $replica_width + $vi_gap}]
}

# Find a pin of a placed leaf, in the leaf's own coordinates
proc vcdl::pin_centre {cell name} {
    load $cell
    box values 0 0 0 0
    if {[catch {findlabel $name}]} {
        load vcdl
        box values 0 0 0 0
        error "$cell has no label $name"
    }
    lassign [box values] x1 y1 x2 y2
    load vcdl
    box values 0 0 0 0
    if {$x1 == 0 && $x2 == 0} {
        error "the label $name of $cell was not found"
    }
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# dl_vi past the replica, joined on the row's rail heights
proc vcdl::vi {} {
    variable stages
    variable vss_bottom
    variable vdd_rail
    variable vnt_rail
    variable vnt_drop
    variable replica_width
    variable replica_gate_y
    variable replica_ibias_x
    variable ibias_track

    set row_right [vcdl::stage_x $stages]
    set x0 [vcdl::vi_x]
    set pins {}
    foreach name {vctrl ibias icp_ref} {
        dict set pins $name [lindex [vcdl::pin_centre dl_vi $name] 0]
    }
    vcdl::place dl_vi Xvi $x0 0

    # Run the supplies on into the cell, vss on Metal2 because the replica's corner is vdd25 on Metal1
    set replica_right [expr {[vcdl::replica_x] + $replica_width}]
    vcdl::rect m1 $replica_right {*}[lindex $vdd_rail 0] [expr {$x0 + 0.5}] [lindex $vdd_rail 1]
    vcdl::rect m2 $replica_right {*}[lindex $vdd_rail 0] [expr {$x0 + 0.5}] [lindex $vdd_rail 1]
    vcdl::rect m2 $row_right {*}[lindex $vss_bottom 0] [expr {$x0 + 0.5}] [lindex $vss_bottom 1]

    # Carry vnt over the replica on Metal4 from the gap before it to the gap after it
    set y [expr {$vnt_rail + 0.2}]
    set x_before [expr {$row_right + $vnt_drop}]
    set x_after [expr {$x0 - 1.0}]
    vcdl::stack $x_before $y 2 4
    vcdl::stack $x_after $y 2 4
    vcdl::rect m4 $x_before [expr {$y - 0.2}] $x_after [expr {$y + 0.2}]
    vcdl::rect m2 $x_after $vnt_rail [expr {$x0 + 0.5}] [expr {$vnt_rail + 0.4}]

    # Label vctrl and icp_ref where they leave the bottom edge
    foreach name {vctrl icp_ref} {
        set x [expr {$x0 + [dict get $pins $name]}]
        vcdl::pin $name [vcdl::port_index $name] m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
    }

    # Join ibias to the replica's riser on Metal4 along the vss rail
    set x [expr {$x0 + [dict get $pins ibias]}]
    set x_replica [expr {[vcdl::replica_x] + $replica_ibias_x}]
    vcdl::rect m3 [expr {$x_replica - 0.2}] [expr {$ibias_track - 0.2}] [expr {$x_replica + 0.2}] $replica_gate_y
    vcdl::stack $x $ibias_track 3 4
    vcdl::stack $x_replica $ibias_track 3 4
    vcdl::rect m4 $x_replica [expr {$ibias_track - 0.2}] $x [expr {$ibias_track + 0.2}]
}

proc vcdl::build {} {
    variable folder
    variable leaves
    variable resistor_cell

    set cell vcdl
    foreach leaf $leaves {
        if {![file exists $folder/$leaf.mag]} {
            error "$folder/$leaf.mag is missing; run layout/$leaf.tcl first"
        }
    }

    # Check the leaves' own subcells, because Magic places a missing one as an empty cell
    foreach leaf $leaves {
        set handle [open $folder/$leaf.mag]
        set text [read $handle]
        close $handle
        foreach {line child} [regexp -all -inline -line {^use (\S+)} $text] {
            if {![file exists $folder/$child.mag]} {
                error "$folder/$child.mag, used by $leaf, is missing; run layout/$leaf.tcl again"
            }
        }
    }
    foreach old [glob -nocomplain $folder/$cell.mag $folder/$cell.gds] {
        file delete $old
    }

    # Keep the kit's cells read-only, as the leaves were drawn
    gds readonly true
    gds rescale false
    drc off
    snap internal
    addpath $folder
    load $cell
    cellname filepath $cell $folder
    box values 0 0 0 0

    vcdl::log "generating the filter's rppd"
    vcdl::make_resistor

    vcdl::log "placing the stage row"
    vcdl::row

    vcdl::log "drawing the low-pass"
    vcdl::filter

    vcdl::log "placing the taps and their dummy loads"
    vcdl::taps

    vcdl::log "placing the replica bias"
    vcdl::bias

    vcdl::log "placing dl_vi"
    vcdl::vi

    vcdl::log "writing $folder/$cell.mag and $folder/$cell.gds"
    load $cell
    select top cell
    writeall force $cell $resistor_cell
    gds write $folder/$cell.gds
    foreach output [list $folder/$cell.mag $folder/$cell.gds] {
        if {![file exists $output] || [file size $output] == 0} {
            error "$output was not written"
        }
    }
    select top cell
    lassign [box values] left bottom right top
    vcdl::log "done, [format %.1f [expr {$right - $left}]] x [format %.1f [expr {$top - $bottom}]] um"
}

if {[catch {vcdl::build} message]} {
    puts stderr "vcdl: failed: $message"
    exit 1
}
quit -noprompt
