# Replica bias cell

namespace eval replica {
    variable width 38.2
    variable vss_right 33.9
    variable sink_top 8.2
    variable gate_rail {8.35 8.95}
    variable npn_row 16.4
    variable columns {3.8 9.6 15.4 21.2 27.0}
    variable vdd_rail {20.3 21.5}
    variable resistor_rows {23.0 25.2}
    variable cb_line {26.3 26.6}
    variable folder build/layout
    variable resistor_cells {}
    variable cap_cell {}

    # Channel tracks on metal2 between the gate rail and the npn row
    variable tracks {ref 9.5 half 10.1 fa 10.7 fb 11.3 e 11.9 vpb 12.5}
    variable track_width 0.3
    variable stub_width 0.4
}

proc replica::log {text} {
    puts stdout "replica: $text"
    flush stdout
}

proc replica::rect {type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# Draw a via with both metals grown 0.05 um around it, and further along y where a lone via needs the area
proc replica::via {type below above x1 y1 x2 y2 {stretch 0}} {
    set grow 0.05
    set grow_y [expr {$grow + $stretch}]
    foreach metal [list $below $above] {
        replica::rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow}] [expr {$y2 + $grow_y}]
    }
    replica::rect $type $x1 $y1 $x2 $y2
}

# Stack single vias from metal1 up to the given metal at one point
proc replica::stack {x y top} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    set vias {via1 via2 via3 via4}
    for {set level 0} {$level < $top - 1} {incr level} {
        replica::via [lindex $vias $level] [lindex $metals $level] [lindex $metals [expr {$level + 1}]] \
            [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 0.1
    }
}

proc replica::track_y {net} {
    variable tracks
    return [dict get $tracks $net]
}

# Run a metal3 stub from a point to a net's track and drop a via onto the track
proc replica::stub {net x y} {
    variable track_width
    variable stub_width

    set track [replica::track_y $net]
    set centre [expr {$track + $track_width / 2.0}]
    set half [expr {$stub_width / 2.0}]
    replica::rect metal3 [expr {$x - $half}] [expr {min($y, $centre) - 0.15}] [expr {$x + $half}] [expr {max($y, $centre) + 0.15}]
    replica::via via2 metal2 metal3 [expr {$x - 0.1}] [expr {$centre - 0.1}] [expr {$x + 0.1}] [expr {$centre + 0.1}]
}

# One thick-oxide MOS with its gates contacted above the diffusion
proc replica::mos {kind left fingers finger_width length source_y drain_stub} {
    variable sink_top

    if {$kind eq "n"} {
        set diffusion hvndiff
        set contact hvndc
    } else {
        set diffusion hvpdiff
        set contact hvpdc
    }
    set strip_pitch [expr {$length + 0.38}]
    set right [expr {$left + $fingers * $strip_pitch + 0.3}]
    set bottom [expr {$sink_top - $finger_width}]
    set middle [expr {($bottom + $sink_top) / 2.0}]

    # Draw the diffusion, the gates and the poly bar that joins them
    replica::rect $diffusion $left $bottom $right $sink_top
    set first_gate [expr {$left + 0.34}]
    set last_gate [expr {$left + 0.34 + ($fingers - 1) * $strip_pitch + $length}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gate_left [expr {$first_gate + $finger * $strip_pitch}]
        replica::rect poly $gate_left [expr {$bottom - 0.18}] [expr {$gate_left + $length}] [expr {$sink_top + 0.39}]
    }
    replica::rect poly $first_gate [expr {$sink_top + 0.09}] $last_gate [expr {$sink_top + 0.39}]
    replica::rect pc [expr {$first_gate + 0.07}] [expr {$sink_top + 0.16}] [expr {$last_gate - 0.07}] [expr {$sink_top + 0.32}]

    # Contact the strips; sources run to the supply, drains join a metal2 bus
    set ends [list [expr {$drain_stub - 0.25}] [expr {$drain_stub + 0.25}]]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set centre [expr {$left + 0.15 + $strip * $strip_pitch}]
        replica::rect $contact [expr {$centre - 0.08}] [expr {$bottom + 0.07}] [expr {$centre + 0.08}] [expr {$sink_top - 0.07}]
        set x1 [expr {$centre - 0.15}]
        set x2 [expr {$centre + 0.15}]
        if {($fingers - $strip) % 2 == 0} {
            replica::rect metal1 $x1 [expr {min($source_y, $bottom + 0.07)}] $x2 [expr {max($source_y, $sink_top - 0.07)}]
        } else {
            replica::rect metal1 $x1 [expr {$bottom + 0.07}] $x2 [expr {$sink_top - 0.07}]
            replica::via via1 metal1 metal2 [expr {$x1 + 0.05}] [expr {$middle - 0.35}] [expr {$x2 - 0.05}] [expr {$middle + 0.35}]
            lappend ends [expr {$x1 + 0.05}] [expr {$x2 - 0.05}]
        }
    }
    set ends [lsort -real $ends]
    replica::rect metal2 [lindex $ends 0] [expr {$middle - 0.4}] [lindex $ends end] [expr {$middle + 0.4}]
    replica::via via2 metal2 metal3 [expr {$drain_stub - 0.1}] [expr {$middle - 0.1}] [expr {$drain_stub + 0.1}] [expr {$middle + 0.1}]
    return [list $middle $first_gate $last_gate $right]
}

# One kit npn13G2 at (x, y)
proc replica::npn {x y} {
    box position ${x}um ${y}um
    getcell npn13G2 child 0 0
}

# Bring a base out to a metal3 pad left of the device centre
proc replica::base_pad {x y} {
    replica::rect metal1 [expr {$x - 0.965}] [expr {$y - 2.25}] [expr {$x + 0.975}] [expr {$y - 1.02}]
    replica::via via1 metal1 metal2 [expr {$x - 0.6}] [expr {$y - 2.15}] [expr {$x - 0.4}] [expr {$y - 1.95}] 0.1
    replica::via via2 metal2 metal3 [expr {$x - 0.6}] [expr {$y - 2.15}] [expr {$x - 0.4}] [expr {$y - 1.95}] 0.1
    return [list [expr {$x - 0.5}] [expr {$y - 2.05}]]
}

# Bring an emitter out to a metal3 pad right of the device centre
proc replica::emitter_pad {x y} {
    replica::via via2 metal2 metal3 [expr {$x + 0.4}] [expr {$y - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.1}]
    return [list [expr {$x + 0.5}] $y]
}

# Make the rppd cells from the kit's generator ahead of the top cell
proc replica::resistor_cell {width length} {
    variable folder
    variable resistor_cells

    if {[dict exists $resistor_cells $width $length]} {
        return
    }
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length guard 0 bar 0 vias 0 full_metal 1 doports 0]

    # Give EXTBlock (111/0) as mask hints over the implant and salicide block, because Magic writes none for rppd
    set half_width [expr {$width / 2.0}]
    set half_length [expr {$length / 2.0}]
    set implant [list [expr {-$half_width - 0.18}] [expr {-$half_length - 0.61}] [expr {$half_width + 0.18}] [expr {$half_length + 0.61}]]
    set salicide [list [expr {-$half_width - 0.2}] [expr {-$half_length}] [expr {$half_width + 0.2}] $half_length]
    load $cell
    property MASKHINTS_EXTBLOCK [concat $implant $salicide]

    # Read the cell back from its own GDS, because a .mag does not keep mask hints
    set path [file normalize $folder/$cell.gds]
    gds write $path
    load dl_replica
    cellname delete $cell
    gds read $path
    cellname filepath $cell $folder
    dict set resistor_cells $width $length $cell
}

# Place one rppd turned to lie along x
proc replica::resistor {name width length x y} {
    variable resistor_cells

    set cell [dict get $resistor_cells $width $length]
    set half_width [expr {$width / 2.0}]
    set half_length [expr {$length / 2.0}]
    box position ${x}um ${y}um
    getcell $cell 90 child 0 0
    identify $name

    # Cover each head contact with metal1
    set head [expr {$half_length + 0.28}]
    foreach end [list [expr {$x - $head}] [expr {$x + $head}]] {
        replica::rect metal1 [expr {$end - 0.2}] [expr {$y - $half_width}] [expr {$end + 0.2}] [expr {$y + $half_width}]
    }
    return [list [expr {$x - $head}] [expr {$x + $head}]]
}

proc replica::draw {} {
    variable width
    variable vss_right
    variable sink_top
    variable gate_rail
    variable npn_row
    variable columns
    variable vdd_rail
    variable resistor_rows
    variable cb_line
    variable tracks
    variable track_width
    variable cap_cell

    # Draw the vss rail over a substrate tie
    replica::rect metal1 0 0 $vss_right 1.2
    replica::rect psd 0.23 0.23 [expr {$vss_right - 0.3}] 0.97
    replica::rect psc 0.3 0.3 [expr {$vss_right - 0.37}] 0.9

    replica::log "drawing the nMOS row"
    set connections [dict create]
    foreach {name left fingers finger_width length net stub} {
        M2 1.0 2 6.0 0.5 half 2.0
        M3 3.86 2 4.0 1.0 ref 5.8
        M11 7.72 2 4.0 1.0 fa 8.1
        M12 11.58 2 4.0 1.0 fb 13.5
        M4 15.44 4 4.0 1.0 e 18.3
        M5 22.06 8 5.0 1.0 vpb 24.5
    } {
        lassign [replica::mos n $left $fingers $finger_width $length 1.2 $stub] middle first_gate last_gate right
        replica::stub $net $stub $middle
        dict lappend connections $net $stub
        if {$name eq "M2"} {
            replica::rect metal1 [expr {$left - 0.1}] {*}[lindex $gate_rail 0] [expr {$right + 0.1}] [lindex $gate_rail 1]
            set vnt_x [expr {($left + $right) / 2.0}]
        }
        if {$name eq "M5"} {
            set ibias_right [expr {$right + 0.1}]
        }
    }

    # Join the ibias gates
    replica::rect metal1 3.66 [lindex $gate_rail 0] $ibias_right [lindex $gate_rail 1]

    replica::log "drawing the pMOS in its well"
    set pmos_left 34.8
    lassign [replica::mos p $pmos_left 2 6.0 0.45 1.4 35.6] middle first_gate last_gate right
    replica::stub half 35.6 $middle
    dict lappend connections half 35.6
    replica::rect nwell [expr {$pmos_left - 0.62}] 0.08 [expr {$right + 0.62}] [expr {$sink_top + 0.62}]
    replica::rect hvnsd $pmos_left 0.7 $right 1.3
    replica::rect hvnsc [expr {$pmos_left + 0.07}] 0.77 [expr {$right - 0.07}] 1.23
    replica::rect metal1 [expr {$pmos_left - 0.2}] 0.6 $width 1.4
    replica::rect metal1 [expr {$pmos_left + 0.1}] [lindex $gate_rail 0] [expr {$right - 0.06}] [lindex $gate_rail 1]
    set gate_y [expr {[tcl::mathop::+ {*}$gate_rail] / 2.0}]
    replica::via via1 metal1 metal2 36.3 [expr {$gate_y - 0.1}] 36.5 [expr {$gate_y + 0.1}] 0.1
    replica::via via2 metal2 metal3 36.3 [expr {$gate_y - 0.1}] 36.5 [expr {$gate_y + 0.1}] 0.1
    replica::stub vpb 36.4 $gate_y
    dict lappend connections vpb 36.4

    # Strap the pMOS source and well to the vdd25 rail along the right edge
    replica::rect metal1 [expr {$width - 1.0}] 0.6 $width [lindex $vdd_rail 1]

    replica::log "placing the npn row"
    lassign $columns q13 q14 q1 q2 q3
    foreach x $columns {
        replica::npn $x $npn_row
    }
    foreach {x net} [list $q13 ref $q14 half $q1 fb $q2 fa] {
        lassign [replica::base_pad $x $npn_row] stub_x stub_y
        replica::stub $net $stub_x $stub_y
        dict lappend connections $net $stub_x
    }
    foreach {x net} [list $q13 fa $q14 fb $q1 e $q2 e $q3 vpb] {
        lassign [replica::emitter_pad $x $npn_row] stub_x stub_y
        replica::stub $net $stub_x $stub_y
        dict lappend connections $net $stub_x
    }

    # Take the vdd25 collectors straight up into the rail
    replica::rect metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    foreach x [list $q13 $q14 $q3] {
        replica::rect metal1 [expr {$x - 0.915}] [expr {$npn_row + 1.01}] [expr {$x + 0.925}] [lindex $vdd_rail 0]
    }

    # Lift the collectors of the pair onto metal2
    foreach x [list $q1 $q2] {
        replica::rect metal1 [expr {$x - 0.915}] [expr {$npn_row + 1.01}] [expr {$x + 0.925}] [expr {$npn_row + 2.4}]
        replica::via via1 metal1 metal2 [expr {$x - 0.1}] [expr {$npn_row + 2.0}] [expr {$x + 0.1}] [expr {$npn_row + 2.2}]
    }

    replica::log "placing the resistors"
    lassign $resistor_rows row_a row_b
    lassign [replica::resistor R1 1.0 10.9 6.77 $row_a] r1_vdd r1_ref
    lassign [replica::resistor R2 0.5 16.9 24.13 $row_a] r2_ca r2_vdd
    lassign [replica::resistor R3 0.5 16.9 24.13 $row_b] r3_cb r3_vdd
    lassign [replica::resistor R4 1.0 3.0 11.82 $row_b] r4_cz r4_cb

    # Tie the resistors' vdd25 heads down to the rail
    replica::rect metal1 [expr {$r2_vdd - 0.2}] [lindex $vdd_rail 1] [expr {$r2_vdd + 0.2}] [expr {$row_b + 0.25}]
    replica::rect metal1 0.5 [lindex $vdd_rail 1] 1.9 27.0

    # Run ref from R1 down to its track
    replica::via via1 metal1 metal2 [expr {$r1_ref - 0.1}] [expr {$row_a - 0.1}] [expr {$r1_ref + 0.1}] [expr {$row_a + 0.1}] 0.1
    replica::via via2 metal2 metal3 [expr {$r1_ref - 0.1}] [expr {$row_a - 0.1}] [expr {$r1_ref + 0.1}] [expr {$row_a + 0.1}] 0.1
    replica::stub ref $r1_ref $row_a
    dict lappend connections ref $r1_ref

    # Join ca from the collector of Q1 to R2
    replica::via via1 metal1 metal2 [expr {$r2_ca - 0.1}] [expr {$row_a - 0.1}] [expr {$r2_ca + 0.1}] [expr {$row_a + 0.1}]
    replica::rect metal2 [expr {$q1 - 0.2}] [expr {$npn_row + 1.95}] [expr {$q1 + 0.2}] [expr {$row_a + 0.15}]

    # Join cb across R3, R4, the collector of Q2 and the base of Q3
    lassign $cb_line cb_low cb_high
    replica::rect metal1 [expr {$r4_cb - 0.2}] [expr {$row_b - 0.2}] [expr {$r3_cb + 0.2}] [expr {$row_b + 0.2}]
    replica::via via1 metal1 metal2 [expr {$r3_cb - 0.1}] [expr {$row_b - 0.1}] [expr {$r3_cb + 0.1}] [expr {$row_b + 0.1}]
    replica::rect metal2 [expr {$r3_cb - 0.2}] [expr {$row_b - 0.15}] [expr {$r3_cb + 0.2}] $cb_high
    replica::rect metal2 [expr {$r3_cb - 0.2}] $cb_low [expr {$q3 - 0.25}] $cb_high
    replica::rect metal2 [expr {$q2 - 0.2}] [expr {$npn_row + 1.95}] [expr {$q2 + 0.2}] $cb_high
    lassign [replica::base_pad $q3 $npn_row] stub_x stub_y
    replica::rect metal3 [expr {$stub_x - 0.2}] [expr {$stub_y - 0.15}] [expr {$stub_x + 0.2}] [expr {$cb_high + 0.05}]
    replica::via via2 metal2 metal3 [expr {$stub_x - 0.1}] [expr {$cb_low + 0.05}] [expr {$stub_x + 0.1}] [expr {$cb_high - 0.05}]

    replica::log "placing the MIM capacitor"
    box position 7.1um 34.1um
    getcell $cap_cell child 0 0
    identify C1

    # Take the top plate (cz) down a via stack to R4
    replica::stack $r4_cz $row_b 5
    replica::rect metal5 [expr {$r4_cz - 0.55}] [expr {$row_b - 0.5}] [expr {$r4_cz + 0.55}] [expr {$row_b + 0.5}]
    replica::rect via5 [expr {$r4_cz - 0.31}] [expr {$row_b - 0.31}] [expr {$r4_cz + 0.31}] [expr {$row_b + 0.31}]
    replica::rect metal6 [expr {$r4_cz - 0.85}] [expr {$row_b - 0.8}] [expr {$r4_cz + 0.85}] 29.5

    # Take the bottom plate (vdd25) down a tab and via stack to the left strap
    replica::rect metal5 0.8 26.2 2.4 28.1
    replica::stack 1.2 26.6 5

    # Join each channel track across its stubs
    dict for {net xs} $connections {
        set xs [lsort -real $xs]
        set y [replica::track_y $net]
        replica::rect metal2 [expr {[lindex $xs 0] - 0.25}] $y [expr {[lindex $xs end] + 0.25}] [expr {$y + $track_width}]
    }

    # Label the ports in the schematic's order
    set ports [list \
        vnt metal1 $vnt_x [expr {[tcl::mathop::+ {*}$gate_rail] / 2.0}] \
        ibias metal1 [expr {$ibias_right - 0.5}] [expr {[tcl::mathop::+ {*}$gate_rail] / 2.0}] \
        vdd25 metal1 [expr {$width / 2.0}] [expr {[tcl::mathop::+ {*}$vdd_rail] / 2.0}] \
        vss metal1 [expr {$vss_right / 2.0}] 0.15 \
        vpb metal2 26.0 [expr {[replica::track_y vpb] + $track_width / 2.0}]]
    foreach {name layer x y} $ports {
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
        port make
    }
}

proc replica::build {} {
    variable folder
    variable cap_cell
    global PDKPATH

    set cell dl_replica
    file mkdir $folder
    foreach old [glob -nocomplain $folder/$cell.mag $folder/$cell.gds] {
        file delete $old
    }

    replica::log "reading the kit's npn13G2"
    gds readonly true
    gds rescale false
    gds read $PDKPATH/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    if {[cellname list exists npn13G2] eq "0"} {
        error "the kit's GDS has no npn13G2"
    }
    drc off

    replica::log "generating the resistors and the MIM capacitor"
    foreach {width length} {1.0 10.9 0.5 16.9 1.0 3.0} {
        replica::resistor_cell $width $length
    }
    set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w 11 l 11 doports 0]
    cellname filepath $cap_cell $folder

    load $cell
    cellname filepath $cell $folder
    box values 0 0 0 0

    replica::draw

    replica::log "writing $folder/$cell.mag and $folder/$cell.gds"
    set subcells [cellname list children $cell]
    foreach subcell [list npn13G2 {*}[cellname list children npn13G2]] {
        cellname filepath $subcell $folder
        lappend subcells $subcell
    }
    select top cell
    writeall force $cell {*}[lsort -unique $subcells]
    gds write $folder/$cell.gds
    foreach output [list $folder/$cell.mag $folder/$cell.gds] {
        if {![file exists $output]} {
            error "$output was not written"
        }
    }
    select top cell
    lassign [box values] left bottom right top
    replica::log "done, [expr {$right - $left}] x [expr {$top - $bottom}] um"
}

if {[catch {replica::build} message]} {
    puts stderr "replica: failed: $message"
    exit 1
}
quit -noprompt
