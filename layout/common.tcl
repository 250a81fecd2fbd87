# Tap cell drawing

namespace eval tap {
    variable width 25.0
    variable height 21.4
    variable columns {3.8 9.6 15.4 21.2}
    variable rows {10.83 17.04}
    variable vss_rail {0.0 1.2}
    variable ibias_rail {6.35 6.95}
    variable sink_top 6.2
    variable sink_right 10.0

    # Tracks below and across each npn row, in the npn's own y
    variable base_tracks {upper {-1.98 -1.60} lower {-3.40 -3.02}}
    variable emitter_tracks {upper {0.27 0.65} lower {-0.66 -0.28}}
    variable collector_bus {1.01 2.41}

    # Risers on metal3, mirrored about the centre line, where every track they meet passes anyway
    variable riser_width 0.5
    variable risers {in_p 10.8 out_p 11.7 out_n 13.3 in_n 14.2}
    variable in_riser_top 15.6

    # Inputs arrive from above and drop onto their risers just below the lowest track
    variable in_riser_bottom 6.9

    # Base strip of the kit's npn13G2 in its own coordinates
    variable npn_base {-0.965 -1.26 0.975 -1.02}
}

proc tap::log {text} {
    puts stdout "tap: $text"
    flush stdout
}

proc tap::rect {type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# Draw a via with both metals grown 0.05 um around it
proc tap::via {type below above x1 y1 x2 y2} {
    set grow 0.05
    foreach metal [list $below $above] {
        tap::rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    tap::rect $type $x1 $y1 $x2 $y2
}

proc tap::mirror {x} {
    variable width
    return [expr {$width - $x}]
}

proc tap::place {side x1 x2} {
    if {$side eq "right"} {
        return [list [tap::mirror $x2] [tap::mirror $x1]]
    }
    return [list $x1 $x2]
}

proc tap::riser_x {name} {
    variable risers
    return [dict get $risers $name]
}

# Read the kit's npn13G2 so that its GDS is copied unchanged
proc tap::read_kit {} {
    global PDKPATH
    gds readonly true
    gds rescale false
    gds read $PDKPATH/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    if {[cellname list exists npn13G2] eq "0"} {
        error "the kit's GDS has no npn13G2"
    }
}

proc tap::rails {} {
    variable width
    variable vss_rail
    variable ibias_rail

    # Draw the vss rail over a substrate tie along the bottom edge
    tap::rect metal1 0 {*}[lindex $vss_rail 0] $width [lindex $vss_rail 1]
    tap::rect psd 0.23 0.23 [expr {$width - 0.23}] 0.97
    tap::rect psc 0.3 0.3 [expr {$width - 0.3}] 0.9

    # Draw the ibias rail across the sinks' gate contacts
    tap::rect metal1 0 [lindex $ibias_rail 0] $width [lindex $ibias_rail 1]
}

# One current sink, drawn for the left half and mirrored for the right
proc tap::sink {side fingers finger_width net} {
    variable sink_top
    variable sink_right
    variable vss_rail

    set length 1.0
    set strip_pitch [expr {$length + 0.38}]
    set diffusion_width [expr {$fingers * $strip_pitch + 0.3}]
    set left [expr {$sink_right - $diffusion_width}]
    set bottom [expr {$sink_top - $finger_width}]
    set middle [expr {($bottom + $sink_top) / 2.0}]

    # Draw the thick-oxide diffusion and the gates
    lassign [tap::place $side $left $sink_right] x1 x2
    tap::rect hvndiff $x1 $bottom $x2 $sink_top
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gate_left [expr {$left + 0.15 + $finger * $strip_pitch + 0.19}]
        lassign [tap::place $side $gate_left [expr {$gate_left + $length}]] x1 x2
        tap::rect poly $x1 [expr {$bottom - 0.18}] $x2 [expr {$sink_top + 0.39}]
        set centre [expr {($x1 + $x2) / 2.0}]
        tap::rect pc [expr {$centre - 0.34}] [expr {$sink_top + 0.16}] [expr {$centre + 0.34}] [expr {$sink_top + 0.32}]
    }

    # Contact the strips; sources run down to vss, drains join a metal2 bus
    set drains {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set centre [expr {$left + 0.15 + $strip * $strip_pitch}]
        lassign [tap::place $side [expr {$centre - 0.08}] [expr {$centre + 0.08}]] x1 x2
        tap::rect hvndc $x1 [expr {$bottom + 0.07}] $x2 [expr {$sink_top - 0.07}]
        set x1 [expr {$x1 - 0.07}]
        set x2 [expr {$x2 + 0.07}]
        set is_source [expr {($fingers - $strip) % 2 == 0}]
        if {$is_source} {
            tap::rect metal1 $x1 [lindex $vss_rail 1] $x2 [expr {$sink_top - 0.07}]
        } else {
            tap::rect metal1 $x1 [expr {$bottom + 0.07}] $x2 [expr {$sink_top - 0.07}]
            tap::via via1 metal1 metal2 [expr {$x1 + 0.05}] [expr {$middle - 0.35}] [expr {$x2 - 0.05}] [expr {$middle + 0.35}]
            lappend drains [expr {($x1 + $x2) / 2.0}]
        }
    }

    # Take the drain bus to the output riser
    set riser [tap::riser_x $net]
    set xs [lsort -real [concat $drains [list [expr {$riser - 0.25}] [expr {$riser + 0.25}]]]]
    tap::rect metal2 [lindex $xs 0] [expr {$middle - 0.4}] [lindex $xs end] [expr {$middle + 0.4}]
    tap::via via2 metal2 metal3 [expr {$riser - 0.1}] [expr {$middle - 0.31}] [expr {$riser + 0.1}] [expr {$middle + 0.31}]
    return $middle
}

# One npn13G2 with its base and emitter taken to the chosen tracks
proc tap::npn {x y base_track emitter_track} {
    variable base_tracks
    variable emitter_tracks
    variable npn_base

    box position ${x}um ${y}um
    getcell npn13G2 child 0 0

    # Extend the base strip down to its metal2 track
    # The extension is no wider than its via, because it is part of the stage's output node.
    lassign [dict get $base_tracks $base_track] low high
    set centre [expr {($low + $high) / 2.0}]
    lassign $npn_base bx1 by1 bx2 by2
    tap::rect metal1 [expr {$x - 0.3}] [expr {$y + $centre - 0.15}] [expr {$x + 0.3}] [expr {$y + $by2}]
    tap::via via1 metal1 metal2 [expr {$x - 0.25}] [expr {$y + $centre - 0.1}] [expr {$x + 0.25}] [expr {$y + $centre + 0.1}]

    # Stack the emitter up to its metal4 track
    lassign [dict get $emitter_tracks $emitter_track] low high
    set centre [expr {($low + $high) / 2.0}]
    set area [list [expr {$x - 0.6}] [expr {$y + $centre - 0.1}] [expr {$x + 0.6}] [expr {$y + $centre + 0.1}]]
    tap::via via2 metal2 metal3 {*}$area
    tap::via via3 metal3 metal4 {*}$area
}

# Choose the track of a net in a row; the rows swap tracks so that both sides see the same wiring
proc tap::track {net row} {
    set upper_first [expr {$net in {in_p out_n}}]
    return [expr {($row == 0) == $upper_first ? "upper" : "lower"}]
}

# Two rows of four, p and n in a checkerboard
proc tap::npn_array {} {
    variable width
    variable columns
    variable rows
    variable base_tracks
    variable emitter_tracks
    variable collector_bus

    foreach y $rows row {0 1} {
        foreach side {p n} {
            set base_track [tap::track in_$side $row]
            set emitter_track [tap::track out_$side $row]
            set devices {}
            foreach x $columns column {0 1 2 3} {
                if {(($row + $column) % 2 == 0) == ($side eq "p")} {
                    tap::npn $x $y $base_track $emitter_track
                    lappend devices [expr {$x - 0.7}] [expr {$x + 0.7}]
                }
            }

            # Run each net's tracks only from its riser to its farthest device
            foreach net [list in_$side out_$side] layer {metal2 metal4} tracks [list $base_tracks $emitter_tracks] track [list $base_track $emitter_track] {
                set riser [tap::riser_x $net]
                set ends [lsort -real [concat $devices [list [expr {$riser - 0.3}] [expr {$riser + 0.3}]]]]
                lassign [dict get $tracks $track] low high
                tap::rect $layer [lindex $ends 0] [expr {$y + $low}] [lindex $ends end] [expr {$y + $high}]
            }
        }

        # Join the collectors; the top row's bus is the vdd25 rail
        lassign $collector_bus low high
        if {$row == 1} {
            tap::rect metal1 0 [expr {$y + $low}] $width [expr {$y + $high}]
        } else {
            tap::rect metal1 0.2 [expr {$y + $low}] [expr {$width - 0.2}] [expr {$y + $high}]
        }
    }

    # Strap the lower bus to the rail at both edges
    # A strap at the centre would pass under both inputs' tracks.
    set bottom [expr {[lindex $rows 0] + [lindex $collector_bus 0]}]
    set top [expr {[lindex $rows 1] + [lindex $collector_bus 1]}]
    foreach {x1 x2} [list 0.2 1.4 [expr {$width - 1.4}] [expr {$width - 0.2}]] {
        tap::rect metal1 $x1 $bottom $x2 $top
    }
}

# Metal3 risers and their vias onto the tracks
proc tap::risers {sink_middle} {
    variable height
    variable rows
    variable riser_width
    variable base_tracks
    variable emitter_tracks
    variable in_riser_top
    variable in_riser_bottom

    set half [expr {$riser_width / 2.0}]
    foreach net {in_p in_n out_p out_n} {
        set x [tap::riser_x $net]
        if {[string match in_* $net]} {
            tap::rect metal3 [expr {$x - 0.15}] $in_riser_bottom [expr {$x + 0.15}] $in_riser_top
        } else {
            tap::rect metal3 [expr {$x - $half}] [expr {$sink_middle - 0.4}] [expr {$x + $half}] $height
        }
        foreach y $rows row {0 1} {
            set track [tap::track $net $row]
            if {[string match in_* $net]} {
                lassign [dict get $base_tracks $track] low high
                set type via2
                set below metal2
                set above metal3
            } else {
                lassign [dict get $emitter_tracks $track] low high
                set type via3
                set below metal3
                set above metal4
            }
            set centre [expr {$y + ($low + $high) / 2.0}]
            set reach [expr {$type eq "via3" ? 0.31 : 0.1}]
            tap::via $type $below $above [expr {$x - 0.1}] [expr {$centre - $reach}] [expr {$x + 0.1}] [expr {$centre + $reach}]
        }
    }
}

proc tap::pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc tap::pins {} {
    variable width
    variable height
    variable vss_rail
    variable ibias_rail
    variable rows
    variable collector_bus
    variable in_riser_bottom

    set edge 0.3
    set y_in [expr {$in_riser_bottom + 0.2}]
    tap::pin in_p metal3 [tap::riser_x in_p] $y_in
    tap::pin in_n metal3 [tap::riser_x in_n] $y_in
    tap::pin ibias metal1 0.6 [expr {[tcl::mathop::+ {*}$ibias_rail] / 2.0}]
    tap::pin vdd25 metal1 0.6 [expr {[lindex $rows 1] + [tcl::mathop::+ {*}$collector_bus] / 2.0}]
    tap::pin vss metal1 0.6 0.15
    tap::pin out_p metal3 [tap::riser_x out_p] [expr {$height - $edge}]
    tap::pin out_n metal3 [tap::riser_x out_n] [expr {$height - $edge}]
}

# Draw a whole tap with the given sinks and write its .mag and GDS
proc tap::build {cell fingers finger_width} {
    variable width
    variable height

    set folder build/layout
    file mkdir $folder
    foreach old [glob -nocomplain $folder/$cell.mag $folder/$cell.gds] {
        file delete $old
    }

    tap::log "reading the kit's npn13G2"
    tap::read_kit
    drc off
    load $cell
    cellname filepath $cell $folder
    box values 0 0 0 0

    tap::log "drawing rails and sinks ($fingers x $finger_width um)"
    tap::rails
    set middle [tap::sink left $fingers $finger_width out_p]
    tap::sink right $fingers $finger_width out_n

    tap::log "placing the npn array"
    tap::npn_array
    tap::risers $middle
    tap::pins

    # Fix the outline so that neighbouring taps abut
    box values 0 0 ${width}um ${height}um
    set saved [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved

    tap::log "writing $folder/$cell.mag and $folder/$cell.gds"
    foreach kit_cell [list npn13G2 {*}[cellname list children npn13G2]] {
        cellname filepath $kit_cell $folder
    }
    select top cell
    writeall force $cell npn13G2 {*}[cellname list children npn13G2]
    gds write $folder/$cell.gds
    foreach output [list $folder/$cell.mag $folder/$cell.gds] {
        if {![file exists $output]} {
            error "$output was not written"
        }
    }
    tap::log "done, $width x $height um"
}

proc tap::run {cell fingers finger_width} {
    if {[catch {tap::build $cell $fingers $finger_width} message]} {
        puts stderr "tap: $cell failed: $message"
        exit 1
    }
    quit -noprompt
}
