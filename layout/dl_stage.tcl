# dl_stage layout tile

set failed [catch {

# Read the kit's npn13G2
# Magic's own npn generator writes GDS that the kit's DRC deck refuses, so the kit cell is
# read read-only, which writes its layers back unchanged.
puts "dl_stage: reading kit cells"
gds readonly true
gds rescale false
set kit_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
if {![file readable $kit_gds]} {error "cannot read $kit_gds"}
gds read $kit_gds
if {[cellname list exists npn13G2] eq "0"} {error "npn13G2 is not in $kit_gds"}
file mkdir build/layout
cd build/layout
cellname create dl_stage
load dl_stage
snap internal

# Set the frame
set width 64.0
set x_mid [expr {$width / 2.0}]
set mirror 0

# Define drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

# Paint a rectangle, mirrored about the frame's centre line while drawing the n half
proc rect {layer x1 y1 x2 y2} {
    global mirror width
    if {$mirror} {
        set left [expr {$width - $x2}]
        set x2 [expr {$width - $x1}]
        set x1 $left
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from one metal level to another (1 is Metal1, 6 is TopMetal1)
# The pads are 0.4 um squares unless a width and height are given.
proc stack {x y from to {pad {0.40 0.40}}} {
    set metals {- m1 m2 m3 m4 m5 m6}
    set vias {- via1 via2 via3 via4 via5}
    lassign $pad pad_width pad_height
    set dx [expr {$pad_width / 2.0}]
    set dy [expr {$pad_height / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            square m5 $x $y 0.82
            square m6 $x $y 1.64
            square via5 $x $y 0.62
        } else {
            foreach metal [lrange $metals $level [expr {$level + 1}]] {
                rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
            }
            square [lindex $vias $level] $x $y 0.26
        }
    }
}

# Draw wires along one axis, between the centres of their ends
proc hwire {layer x1 x2 y {wide 0.3}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {wide 0.3}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a thick-oxide MOS with vertical fingers from its lower left diffusion corner
# Stripe k is source for even k. The gates join in a poly strap on the top (t) or bottom (b)
# side, contacted over every gate (all) or beyond the left end (end), so that drains can
# cross the strap in Metal1. Returns the stripe centres and the gate contact.
# A split contacts each drain only over its first split um from the strap side and each source
# over the rest, so drain and source Metal1 never run side by side.
proc mos {type x0 y0 finger length fingers side contacts {split {}}} {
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
        set low [expr {$y0 + 0.1}]
        set high [expr {$y1 - 0.1}]
        if {$split ne ""} {
            set edge [expr {$side eq "t" ? $y1 - $split : $y0 + $split}]
            set near_strap [expr {($k % 2 == 1) == ($side eq "b")}]
            if {$near_strap} {
                set high $edge
            } else {
                set low [expr {$edge + 0.5}]
            }
        }
        rect $contact [expr {$xs - 0.08}] $low [expr {$xs + 0.08}] $high
        rect m1 [expr {$xs - 0.18}] [expr {$low - 0.05}] [expr {$xs + 0.18}] [expr {$high + 0.05}]
    }

    # Draw gates and strap
    if {$side eq "t"} {
        set strap_low [expr {$y1 + 0.3}]
        set end_cap [expr {$y0 - 0.25}]
    } else {
        set strap_low [expr {$y0 - 0.7}]
        set end_cap [expr {$y1 + 0.25}]
    }
    set strap_high [expr {$strap_low + 0.4}]
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        set g0 [expr {$x0 + $sd + $k * ($sd + $length)}]
        set g1 [expr {$g0 + $length}]
        lappend gates [expr {($g0 + $g1) / 2.0}]
        rect $channel $g0 $y0 $g1 $y1
        if {$side eq "t"} {
            rect poly $g0 $y1 $g1 $strap_high
            rect poly $g0 $end_cap $g1 $y0
        } else {
            rect poly $g0 $strap_low $g1 $y0
            rect poly $g0 $y1 $g1 $end_cap
        }
    }
    set strap_y [expr {($strap_low + $strap_high) / 2.0}]
    set gate_right [expr {$x1 - $sd}]
    if {$contacts eq "all"} {
        rect poly [expr {$x0 + $sd}] $strap_low $gate_right $strap_high
        foreach xg $gates {
            rect pc [expr {$xg - 0.14}] [expr {$strap_low + 0.12}] [expr {$xg + 0.14}] [expr {$strap_low + 0.28}]
        }
        rect m1 [expr {[lindex $gates 0] - 0.2}] [expr {$strap_low - 0.05}] \
            [expr {[lindex $gates end] + 0.2}] [expr {$strap_high + 0.05}]
        set gate [list [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}] $strap_y]
    } else {
        set xe [expr {$x0 - 0.55}]
        rect poly [expr {$x0 - 0.9}] $strap_low $gate_right $strap_high
        rect pc [expr {$xe - 0.14}] [expr {$strap_low + 0.12}] [expr {$xe + 0.14}] [expr {$strap_low + 0.28}]
        rect m1 [expr {$xe - 0.25}] [expr {$strap_low - 0.05}] [expr {$xe + 0.25}] [expr {$strap_high + 0.05}]
        set gate [list $xe $strap_y]
    }
    return [list $stripes $gate]
}

# Draw a cap_cmim with its Metal5 bottom plate; width along x, length along y
# The top plate is contacted along its upper edge only, under the TopMetal1 strap, because
# TopMetal1 over the plate adds fringe that the extraction counts on top of the MIM's own.
proc mim {x0 y0 w l {contact {}}} {
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    if {$contact eq ""} {
        set contact [list [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]]
    }
    rect m5 [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [lindex $contact 0] [expr {$y1 - 1.84}] [lindex $contact 1] [expr {$y1 - 0.2}]
}

proc pin {name index layer x1 y1 x2 y2} {
    global mirror
    set mirror 0
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Set heights
# Each signal has a Metal4 track near the row and a far one, and no shield lines run
# between the tracks.
set y_vss_bottom {0.0 1.4}
set y_switch     1.9
set y_band       {11.2 12.0 12.8}
set y_vnt        13.8
set y_cap        14.2
set y_cap_top    23.0
set y_tail       15.3
set y_vss_middle {21.8 23.0}
set y_in_p       23.8
set y_in_n       26.2
set y_base_far   24.9
set y_base_near  27.4
set y_row        28.9
set y_collector_near 30.45
set y_collector_far  33.7
set y_vpb        35.6
set y_nwell      36.4
set y_load       37.7
set y_vdd        {44.2 45.9}
set height       [lindex $y_vdd 1]

# Size via pads to the minimum Metal2 and Metal3 area
# Collector wires are wider, because they carry the load current.
set pad {0.3 0.5}
set collector_pad {0.4 0.5}
set collector_wide 0.4

# Draw rails
puts "dl_stage: rails"
rect hvpsd 0 0.3 $width 1.1
rect hvpsc 0.3 0.5 [expr {$width - 0.3}] 0.9
rect m1 0 [lindex $y_vss_bottom 0] $width [lindex $y_vss_bottom 1]
rect hvpsd 0 22.0 $width 22.8
rect hvpsc 0.3 22.2 [expr {$width - 0.3}] 22.6
rect m1 0 [lindex $y_vss_middle 0] $width [lindex $y_vss_middle 1]
rect m2 0 [lindex $y_vss_middle 0] [expr {$x_mid - 1.0}] [lindex $y_vss_middle 1]
rect m2 [expr {$x_mid + 1.0}] [lindex $y_vss_middle 0] $width [lindex $y_vss_middle 1]
foreach y [concat $y_band $y_vnt $y_vpb] {
    rect m2 0 $y $width [expr {$y + 0.4}]
}
rect nwell 0 $y_nwell $width $height
rect m1 0 [lindex $y_vdd 0] $width $height

# Keep the n tap 0.7 um inside the frame, because NW.e1 asks 0.62 um of NWell around it
set y_tap [expr {[lindex $y_vdd 0] + 0.3}]
rect hvnsd 0.7 $y_tap [expr {$width - 0.7}] [expr {$y_tap + 0.6}]
rect hvnsc 1.0 [expr {$y_tap + 0.15}] [expr {$width - 1.0}] [expr {$y_tap + 0.45}]

# Strap the supplies for the row's current
# The vdd straps above Metal1 leave a gap for the Metal5 risers of the outputs.
foreach {x1 x2} [list 0 [expr {$x_mid - 5.0}] [expr {$x_mid + 5.0}] $width] {
    rect m2 $x1 [lindex $y_vdd 0] $x2 $height
    rect m4 $x1 [expr {$height - 5.9}] $x2 $height
}
rect m2 0 [lindex $y_vss_bottom 0] $width [lindex $y_vss_bottom 1]
rect m4 0 0 $width 4.4
for {set x 2.0} {$x < $width} {set x [expr {$x + 4.0}]} {
    if {abs($x - $x_mid) < 5.0} continue
    stack $x [expr {$height - 0.4}] 1 4
    stack $x 1.15 1 4
    if {abs($x - $x_mid) < 10.0} continue
    stack $x 22.4 1 2
}

# Join the vss rails at both edges
rect m1 0 0 0.6 [lindex $y_vss_middle 1]
rect m1 [expr {$width - 0.6}] 0 $width [lindex $y_vss_middle 1]

# Place the input pair, ABBA BAAB
# Group A (Q1 to Q4) takes in_p and drives out_n. The tracks of each pair swap at the centre
# line, so every net reaches two devices from its near track and two from its far one. At
# 5.3 um the substrate rings of neighbouring npn13G2 cells abut.
puts "dl_stage: input pair"
set pitch 5.3
set first [expr {$x_mid - 3.5 * $pitch}]
set last [expr {$x_mid + 3.5 * $pitch}]
set groups {A B B A B A A B}
set names_a {Q1 Q2 Q3 Q4}
set names_b {Q5 Q6 Q7 Q8}
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$first + $i * $pitch}]
    box [um $x] [um $y_row] [um $x] [um $y_row]
    getcell npn13G2 child 0 0
    set left [expr {$i < 4}]
    if {[lindex $groups $i] eq "A"} {
        set name [lindex $names_a 0]
        set names_a [lrange $names_a 1 end]
        set base_near [expr {!$left}]
        set collector_near $left
    } else {
        set name [lindex $names_b 0]
        set names_b [lrange $names_b 1 end]
        set base_near $left
        set collector_near [expr {!$left}]
    }
    identify $name
    set y_base [expr {$base_near ? $y_base_near : $y_base_far}]
    set y_collector [expr {$collector_near ? $y_collector_near : $y_collector_far}]
    rect m1 [expr {$x - 0.15}] [expr {$y_base - 0.15}] [expr {$x + 0.15}] [expr {$y_row - 1.02}]
    stack $x $y_base 1 4 $pad
    rect m1 [expr {$x - 0.2}] [expr {$y_row + 1.01}] [expr {$x + 0.2}] [expr {$y_collector + 0.25}]
    stack $x $y_collector 1 4 $collector_pad
}

# Join the emitters on Metal2, two levels below the signal tracks
rect m2 [expr {$first - 0.8}] [expr {$y_row - 0.3}] [expr {$last + 0.8}] [expr {$y_row + 0.3}]

# Swap a pair of tracks at the centre line
# The first net steps on Metal4 from y_first to y_second, and the second net jumps the other
# way on Metal5, clear of the tail riser.
set x_step [expr {$x_mid - 0.85}]
set x_jump [list [expr {$x_mid - 1.7}] [expr {$x_mid + 1.0}]]
proc swap {y_first y_second {wide 0.3}} {
    global x_step x_jump
    lassign $x_jump x1 x2
    set y_mid [expr {($y_first + $y_second) / 2.0}]
    vwire m4 $x_step $y_first $y_second $wide
    square via4 $x1 $y_second 0.26
    vwire m5 $x1 $y_second $y_mid $wide
    hwire m5 $x1 $x2 $y_mid $wide
    vwire m5 $x2 $y_mid $y_first $wide
    square via4 $x2 $y_first 0.26
}

# Draw the base tracks from the left edge
set x_edge 0.5
foreach {y_port y_track} [list $y_in_p $y_base_far $y_in_n $y_base_near] {
    set y_pin [expr {$y_port + 0.2}]
    rect m2 0 $y_port [expr {$x_edge + 0.15}] [expr {$y_port + 0.4}]
    stack $x_edge $y_pin 2 4 $pad
    vwire m4 $x_edge $y_pin $y_track
}
# Run in_p 1.35 um on past Q4, which brings its capacitance to that of in_n, whose far
# track has to reach Q8.
lassign $x_jump x_jump_left x_jump_right
set x_in_p_end [expr {$last - $pitch + 1.35}]
hwire m4 $x_edge $x_step $y_base_far
hwire m4 $x_step $x_in_p_end $y_base_near
hwire m4 $x_edge $x_jump_left $y_base_near
hwire m4 $x_jump_right $last $y_base_far
swap $y_base_far $y_base_near

# Draw the collector tracks to the right edge
# Both drops stay clear of the n half's largest bottom plate, so out_n drops on Metal5
# across the end of the out_p track.
set x_drop_p [expr {$width - $x_edge}]
set x_drop_n [expr {$width - 3.0}]
hwire m4 $first $x_step $y_collector_far $collector_wide
hwire m4 $first $x_jump_left $y_collector_near $collector_wide
swap $y_collector_far $y_collector_near $collector_wide
hwire m4 $x_step $x_drop_p $y_collector_near $collector_wide
vwire m4 $x_drop_p $y_collector_near [expr {$y_in_p + 0.2}] $collector_wide
stack $x_drop_p [expr {$y_in_p + 0.2}] 2 4 $collector_pad
rect m2 [expr {$x_drop_p - 0.15}] $y_in_p $width [expr {$y_in_p + 0.4}]
hwire m4 $x_jump_right $x_drop_n $y_collector_far $collector_wide
square via4 $x_drop_n $y_collector_far 0.26
vwire m5 $x_drop_n $y_collector_far [expr {$y_in_n + 0.2}] $collector_wide
stack $x_drop_n [expr {$y_in_n + 0.2}] 2 5 $collector_pad
rect m2 [expr {$x_drop_n - 0.15}] $y_in_n $width [expr {$y_in_n + 0.4}]

# Bring the outputs to the top edge for the tap on Metal5, over the supply straps
foreach x [list [expr {$x_mid - 3.6}] [expr {$x_mid + 3.6}]] {
    rect m5 [expr {$x - 0.2}] [expr {$y_collector_far - 0.2}] [expr {$x + 0.2}] $height
    square via4 $x $y_collector_far 0.26
}

# Draw the tail M3
puts "dl_stage: tail"
set tail [mos n [expr {$x_mid - 2.55}] $y_tail 6.0 0.5 4 b all]
set stripes [lindex $tail 0]
foreach k {0 2 4} {
    set xs [lindex $stripes $k]
    rect m1 [expr {$xs - 0.18}] [expr {$y_tail + 5.0}] [expr {$xs + 0.18}] [lindex $y_vss_middle 0]
}
foreach k {1 3} {
    stack [lindex $stripes $k] [expr {$y_tail + 5.5}] 1 3
}
rect m3 [expr {[lindex $stripes 1] - 0.2}] [expr {$y_tail + 5.3}] \
    [expr {[lindex $stripes 3] + 0.2}] [expr {$y_tail + 5.7}]
vwire m3 $x_mid [expr {$y_tail + 5.5}] $y_row
stack $x_mid $y_row 2 3
lassign [lindex $tail 1] xg yg
rect m1 [expr {$xg - 0.2}] $y_vnt [expr {$xg + 0.2}] $yg
square via1 $xg [expr {$y_vnt + 0.2}] 0.26

# Draw one half of the stage; the n half is the mirror image of the p half
proc half {side} {
    global mirror y_switch y_band y_vss_bottom y_vss_middle y_cap y_cap_top y_load y_vpb y_vdd y_base_far y_base_near y_collector_far x_mid collector_pad collector_wide
    set mirror [expr {$side eq "n"}]

    # Draw the load, its drains dropping on Metal4 clear of the collector stack of Q5
    set load [mos p [expr {$x_mid - 18.0}] $y_load 6.0 0.45 4 b end 1.5]
    set stripes [lindex $load 0]
    foreach k {0 2 4} {
        set xs [lindex $stripes $k]
        rect m1 [expr {$xs - 0.18}] [expr {$y_load + 5.0}] [expr {$xs + 0.18}] [expr {[lindex $y_vdd 0] + 0.2}]
    }
    foreach k {1 3} {
        set xs [lindex $stripes $k]
        set y_drain [expr {$y_load + 0.6}]
        stack $xs $y_drain 1 4 $collector_pad
        vwire m4 $xs $y_drain $y_collector_far $collector_wide
    }
    lassign [lindex $load 1] xg yg
    rect m1 [expr {$xg - 0.25}] $y_vpb [expr {$xg + 0.25}] $yg
    square via1 $xg [expr {$y_vpb + 0.2}] 0.26

    # Draw capacitors, the fixed one last, their top edges in line under the output tracks
    # The outer two are contacted only at their inner ends, which keeps the strap short. The fixed
    # one is 2.0 um square, because each phase node's drawn wiring carries the rest of band 0's load.
    set strap {9.0 27.4}
    mim 1.6 $y_cap 8.8 8.8 [list [lindex $strap 0] 10.2]
    mim 12.6 $y_cap 4.4 8.8
    mim 19.2 [expr {$y_cap_top - 4.4}] 4.4 4.4
    mim 25.8 [expr {$y_cap_top - 2.0}] 2.0 2.0 [list 26.0 [lindex $strap 1]]
    rect m6 [lindex $strap 0] [expr {$y_cap_top - 1.84}] [lindex $strap 1] [expr {$y_cap_top - 0.2}]

    # Take the top plate to the output track
    # The TopMetal1 riser leaves from over the 4.4 x 8.8 um MIM, because TopMetal1 beside a MIM
    # must keep 0.6 um from it (MIM.e). It drops to Metal5 just past the MIM's bottom plate.
    set x_riser 15.98
    set y_via 24.3
    rect m6 [expr {$x_riser - 0.82}] [expr {$y_cap_top - 1.84}] [expr {$x_riser + 0.82}] [expr {$y_via + 0.63}]
    square m5 $x_riser $y_via 0.62
    square via5 $x_riser $y_via 0.62
    vwire m5 $x_riser $y_via $y_collector_far
    square via4 $x_riser $y_collector_far 0.26

    # Tie the fixed capacitor's bottom plate to the middle vss rail beside it
    # The plate lies over the rail, but Via4 must keep 0.81 um clear of the MIM (MIM.i).
    rect m5 27.20 22.0 28.90 22.8
    stack 28.70 22.4 1 5

    # Draw band switches
    # Each drain climbs to a Metal5 tab of its capacitor's bottom plate below the MIM,
    # because Via4 must keep 0.81 um clear of a MIM.
    foreach {x0 fingers bit} {3.5 4 2  13.4 2 1  20.5 1 0} {
        set switch [mos n $x0 $y_switch 8.0 0.45 $fingers t all]
        set stripes [lindex $switch 0]
        for {set k 0} {$k <= $fingers} {incr k} {
            set xs [lindex $stripes $k]
            if {$k % 2 == 0} {
                rect m1 [expr {$xs - 0.18}] [lindex $y_vss_bottom 0] [expr {$xs + 0.18}] [expr {$y_switch + 1.0}]
            } else {
                stack $xs [expr {$y_switch + 4.0}] 1 5
            }
        }
        set y_plate [expr {$x0 > 20.0 ? $y_cap_top - 5.0 : $y_cap - 0.6}]
        rect m5 [expr {$x0 - 0.2}] [expr {$y_switch + 3.5}] [expr {[lindex $stripes end] + 0.5}] $y_plate
        lassign [lindex $switch 1] xg yg
        set y_rail [lindex $y_band $bit]
        rect m1 [expr {$xg - 0.2}] $yg [expr {$xg + 0.2}] [expr {$y_rail + 0.4}]
        square via1 $xg [expr {$y_rail + 0.2}] 0.26
    }
    set mirror 0
}
puts "dl_stage: p half"
half p
puts "dl_stage: n half"
half n

# Label ports
set edge 0.5
pin in_p 1 m2 0 $y_in_p $edge [expr {$y_in_p + 0.4}]
pin in_n 2 m2 0 $y_in_n $edge [expr {$y_in_n + 0.4}]
pin vpb 3 m2 0 $y_vpb $edge [expr {$y_vpb + 0.4}]
pin vnt 4 m2 0 $y_vnt $edge [expr {$y_vnt + 0.4}]
foreach name {band_h0 band_h1 band_h2} index {5 6 7} y $y_band {
    pin $name $index m2 0 $y $edge [expr {$y + 0.4}]
}
pin vdd25 8 m1 0 [lindex $y_vdd 0] $edge $height
pin vss 9 m1 0 [lindex $y_vss_bottom 0] $edge [lindex $y_vss_bottom 1]
pin out_p 10 m2 [expr {$width - $edge}] $y_in_p $width [expr {$y_in_p + 0.4}]
pin out_n 11 m2 [expr {$width - $edge}] $y_in_n $width [expr {$y_in_n + 0.4}]

# Mark the abutment frame
units internal
box 0 0 [expr {int(round($width * 200))}] [expr {int(round($height * 200))}]
property FIXED_BBOX [box values]
units microns

# Save and write GDS
puts "dl_stage: writing build/layout/dl_stage.mag and dl_stage.gds"
save dl_stage
foreach cell {npn13G2 npn13G2_base_CDNS_675179387640} {
    load $cell
    save $cell
}
load dl_stage
gds write dl_stage.gds
foreach file {dl_stage.mag npn13G2.mag dl_stage.gds} {
    if {![file exists $file] || [file size $file] == 0} {error "$file was not written"}
}

} message]

if {$failed} {
    puts stderr "dl_stage: $message"
    exit 1
}
puts "dl_stage: done"
quit -noprompt
