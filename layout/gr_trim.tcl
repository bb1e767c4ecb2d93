load gr_trim -silent
source [file join [file dirname [info script]] geometry.tcl]

# PARAMETERS
set unit_length 10
set unit_width 1
set slot_pitch [expr {[outline_width $unit_length 2] + 1.0}]
set array_x 260.0
set array_y 30.0
set row_pitch 10.0
set gl_row_y [expr {$array_y + $row_pitch}]
set gh_row_y [expr {$gl_row_y + $row_pitch}]
set tail_y 0.0
set driver_pitch 5.0
set logic_vias {viasrc 0 viadrn 0}
set index 0
foreach net {gate_gl0 gate_gh0 gate_gl1 gate_gh1 gate_gl2 gate_gh2 gate_gl3 gate_gh3 gate_gl4 gate_gh4 vdd} {
    set level($net) [expr {$array_y - 7.0 - 2.0 * $index}]
    incr index
}
foreach net {group1 group2 group3 group4} {
    set level($net) [expr {$array_y + 3.0 + 1.2 * ([string index $net end] - 1)}]
}
set level(gl) [expr {$gl_row_y - 1.6}]
set level(gh) [expr {$gh_row_y - 1.6}]

# Metal1 gate bar on the top pads of fingers first to last, with a via1 at x
proc gate_tap {name first last x} {
    lassign $::mos($name) cx cy w l nf
    set y [pad $name 1]
    rect metal1 [expr {[finger $name $first] - $l / 2.0 + 0.06}] [expr {$y - 0.105}] \
        [expr {[finger $name $last] + $l / 2.0 - 0.06}] [expr {$y + 0.105}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return [list $x $y]
}

# Metal2 stub from the middle of strip k to side 1 (above) or -1 (below)
proc stub {name k side} {
    lassign $::mos($name) cx cy w l nf
    set x [strip $name $k]
    set y [expr {$cy + 1.6 * $side}]
    rect metal2 [expr {$x - 0.15}] [expr {min($cy, $y)}] [expr {$x + 0.15}] [expr {max($cy, $y)}]
    return [list $x $y]
}

# Via stack from metal2 up to a metal4 riser and the metal5 track of net
proc riser {x y net} {
    set track $::level($net)
    via2 $x $y
    via3 $x $y
    vwire metal4 $x $y $track
    via4 $x $track
    lappend ::span($net) $x
}

# Gate bar and riser of fingers first to last, the riser offset along the bar
proc gate_riser {name first last offset net} {
    set x [expr {[finger $name [expr {$offset < 0 ? $first : $last}]] + $offset}]
    riser {*}[gate_tap $name $first $last $x] $net
}

# Finger j shorted to its strips, gate included
# Where a stub leaves the shared strip on side, the stub and the gate plate are 0.15 um apart
# (M2.b), so metal2 fills the gap.
proc short_finger {name j {shared -1} {side 0}} {
    lassign $::mos($name) cx cy w l nf
    gate_tap $name $j $j [finger $name $j]
    dummy $name $j
    if {$side != 0} {
        set x [strip $name $shared]
        set edge [expr {[finger $name $j] + ($x < [finger $name $j] ? -1 : 1) * ($l / 2.0 - 0.11)}]
        set y [expr {$cy + $side * 0.865}]
        rect metal2 [expr {min($x - 0.15, $edge)}] [expr {min($cy, $y)}] [expr {max($x + 0.15, $edge)}] [expr {max($cy, $y)}]
    }
}

# Via stack on the middle of strip k, for a metal4 line that passes through
proc strip_via {name k} {
    lassign $::mos($name) cx cy w l nf
    set x [strip $name $k]
    via2 $x $cy
    via3 $x $cy
    return $x
}

# PLACEMENT

# Divider array with its steering pairs
# Three rows of two-finger slots about the array centre: the units, the GL steering fingers
# above them and the GH steering fingers above those, so every unit has its two steering
# fingers right above it. The unit row has a dummy slot at each end. The centre slot holds the
# group 0 unit and the fixed unit on a shared source strip. Group 1 takes one finger of each slot
# beside it, and each of those slots shorts its other finger to the group 1 node. Groups 4, 3
# and 2 take slots in mirrored pairs, so every group has its centroid on the centre, and the
# pairs alternate so that the mean square distance from the centre is 30, 29 and 25 slots
# squared for groups 4, 3 and 2.
set slot_groups {group4 group3 group4 group2 group4 group3 group4}
set slots {}
for {set p -9} {$p <= 9} {incr p} {
    set index [expr {$p + 9}]
    set x [expr {$array_x + $p * $slot_pitch}]
    set q [expr {abs($p)}]
    if {$q == 9} {
        set content dummy
    } elseif {$q >= 2} {
        set content [lindex $slot_groups [expr {$q - 2}]]
    } elseif {$q == 1} {
        set content half
    } else {
        set content centre
    }
    device sg13_lv_nmos unit$index $x $array_y $unit_width $unit_length 2 viagate 0
    if {$content ne "dummy"} {
        device sg13_lv_nmos low$index $x $gl_row_y $unit_width $unit_length 2 viagate 0
        device sg13_lv_nmos high$index $x $gh_row_y $unit_width $unit_length 2 viagate 0
    }
    lappend slots [list $index $p $content]
}

# Switch drivers under the array right of the tail, an inverter and a second stage a group,
# PMOS over NMOS
# Each group's drivers sit under the middle of one slot, so their outputs rise to the tracks
# between the gate risers of that slot.
set driver_y -8.0
foreach group {4 3 2 1 0} {
    set driver_x($group) [expr {$array_x + (6 - $group) * $slot_pitch - $driver_pitch / 2.0 - 1.2}]
    foreach stage {invert drive} column {0 1} {
        set x [expr {$driver_x($group) + $column * $driver_pitch}]
        device sg13_lv_pmos ${stage}${group}_p $x [expr {$driver_y + 3.2}] 1 0.13 1 {*}$logic_vias
        device sg13_lv_nmos ${stage}${group}_n $x [expr {$driver_y - 3.2}] 0.5 0.13 1 {*}$logic_vias
    }
}

# Tail under the array centre
# It sits 4 um right of the centre, so its drop to the split line clears the GH riser of the
# centre slot.
set tail_gap 8.0
set tail_top_x [expr {$array_x + 4.0}]
device sg13_lv_nmos tail_top $tail_top_x $tail_y 32 4 1
device sg13_lv_nmos tail_a [expr {$tail_top_x + $tail_gap}] $tail_y 8 4 1
device sg13_lv_nmos tail_b [expr {$tail_top_x + 2 * $tail_gap}] $tail_y 8 4 1

# Gate resistors left of the array, dummy xrgl xrgh dummy
set resistor_x 20.0
set resistor_y [expr {$gh_row_y + 8.0}]
box 0 0 0 0
magic::gencell sg13g2::rppd rg w 2 l 7.47 nx 4 bar 0 res_diff_spacing 0.65 end_spacing 0.65
set resistor_outline [place rg $resistor_x $resistor_y]

# WIRING

set vss_x [expr {$resistor_x - 12.0}]
set vb_x [expr {$resistor_x - 8.0}]
set driver_vss_x [expr {$driver_x(4) - 5.0}]
set vdd_x [expr {$driver_x(0) + $driver_pitch + 5.0}]
set array_vss_y [expr {$array_y - 4.0}]
set split_y [expr {$array_y - 1.6}]
set vb_y [pad unit9 1]
set bottom_vss_y [expr {$tail_y - 22.0}]
set nbias_y [expr {$tail_y - 19.0}]
set join_x [expr {$array_x - 8 * $slot_pitch - $slot_pitch / 2.0 - 3.0}]

# Divider array
# Unit sources meet on a metal2 line under the array and unit gates on a metal3 line along the
# top pads. Each group node runs up in metal4 from the unit drain through the GL and GH fingers
# above it, and the slots of a group meet on a metal5 track between the units and the GL row.
# Steering drains meet on a metal2 line under each row, and steering gates rise in metal4 to
# their tracks under the array.
set split_points {}
foreach entry $slots {
    lassign $entry index p content
    set unit unit$index
    set low low$index
    set high high$index
    switch $content {
        dummy {
            short_finger $unit 0
            short_finger $unit 1
            ring_strip_tie $unit
        }
        centre {
            gate_tap $unit 0 1 [finger $unit 0]
            via2 [finger $unit 0] $vb_y
            foreach k {0 2} {
                lassign [stub $unit $k 1] x y
                via2 $x $y
                via3 $x $y
                vwire metal4 $x $y $gh_row_y
                strip_via $high $k
            }
            strip_via $low 0
            lappend split_points [lindex [stub $unit 1 -1] 0]
            lappend drains(gl) [lindex [stub $low 1 -1] 0]
            lappend drains(gh) [lindex [stub $high 1 -1] 0]
            short_finger $low 1 1 -1
            gate_riser $low 0 0 -3.0 gate_gl0
            gate_riser $high 0 0 3.0 gate_gh0
            gate_riser $high 1 1 3.0 vdd
        }
        half {
            set active [expr {$p > 0 ? 0 : 1}]
            set spare [expr {1 - $active}]
            set outer [expr {2 * $active}]
            gate_tap $unit $active $active [finger $unit $active]
            via2 [finger $unit $active] $vb_y
            short_finger $unit $spare 1 1
            lassign [stub $unit 1 1] x y
            via2 $x $y
            via3 $x $y
            vwire metal4 $x $y $gh_row_y
            via4 $x $level(group1)
            lappend span(group1) $x
            lappend split_points [lindex [stub $unit $outer -1] 0]
            foreach row {low high} {
                set name [set $row]
                strip_via $name 1
                short_finger $name $spare
                lappend drains([expr {$row eq "low" ? "gl" : "gh"}]) [lindex [stub $name $outer -1] 0]
            }
            gate_riser $low $active $active -3.0 gate_gl1
            gate_riser $high $active $active 3.0 gate_gh1
        }
        default {
            set group [string index $content end]
            gate_tap $unit 0 1 [finger $unit 0]
            via2 [finger $unit 0] $vb_y
            lassign [stub $unit 1 1] x y
            via2 $x $y
            via3 $x $y
            vwire metal4 $x $y $gh_row_y
            via4 $x $level($content)
            lappend span($content) $x
            lappend split_points [lindex [stub $unit 0 -1] 0] [lindex [stub $unit 2 -1] 0]
            foreach row {low high} {
                set name [set $row]
                strip_via $name 1
                foreach k {0 2} {
                    lappend drains([expr {$row eq "low" ? "gl" : "gh"}]) [lindex [stub $name $k -1] 0]
                }
            }
            gate_riser $low 0 1 -3.0 gate_gl$group
            gate_riser $high 0 1 3.0 gate_gh$group
        }
    }
    ring_tap $unit $array_vss_y
    if {$content ne "dummy"} {
        ring_tap $low [expr {$gl_row_y - 4.0}]
        ring_tap $high [expr {$gh_row_y - 4.0}]
    }
}
set split_points [lsort -real $split_points]
hwire metal2 $split_y [lindex $split_points 0] [lindex $split_points end]
hwire metal3 $vb_y $vb_x [strip unit18 2]
via3 $vb_x $vb_y
foreach y [list $array_vss_y [expr {$gl_row_y - 4.0}] [expr {$gh_row_y - 4.0}]] {
    hwire metal3 $y $vss_x [strip unit18 2]
    via3 $vss_x $y
}

# Steering drains to the GL and GH lines, left of the array
foreach net {gl gh} {
    set xs [lsort -real $drains($net)]
    hwire metal2 $level($net) $join_x [lindex $xs end]
    via2 $join_x $level($net)
    via3 $join_x $level($net)
    via4 $join_x $level($net)
    lappend span($net) $join_x
}

# Drivers
# The inverter drives the GH track and the second stage, and the second stage the GL track.
set cy $driver_y
set vdd_y [expr {$cy + 5.6}]
set vss_y [expr {$cy - 5.8}]
foreach group {4 3 2 1 0} {
    foreach stage {invert drive} column {0 1} {
        set x [expr {$driver_x($group) + $column * $driver_pitch}]
        set p ${stage}${group}_p
        set n ${stage}${group}_n
        set drain [inverter_column $p $n $x $cy $vdd_y $vss_y]
        set gate_x($column) $x
        set drain_x($column) $drain
    }

    # Input, local complement and outputs
    set input_y [expr {$cy + 1.5}]
    set complement_y [expr {$cy - 1.5}]
    via2 $gate_x(0) $input_y
    set input($group) [list $gate_x(0) $input_y]
    via2 $drain_x(0) $complement_y
    via2 $gate_x(1) $complement_y
    hwire metal3 $complement_y $drain_x(0) $gate_x(1)
    via3 $drain_x(0) $complement_y
    vwire metal4 $drain_x(0) $complement_y $level(gate_gh$group)
    via4 $drain_x(0) $level(gate_gh$group)
    lappend span(gate_gh$group) $drain_x(0)
    riser $drain_x(1) $cy gate_gl$group
}
hwire metal3 $vdd_y [expr {$driver_x(4) - 1.5}] $vdd_x
hwire metal3 $vss_y $driver_vss_x [expr {$driver_x(0) + $driver_pitch + 1.5}]
via3 $vdd_x $vdd_y
via3 $driver_vss_x $vss_y
vwire metal4 $vdd_x $vdd_y $level(vdd)
via4 $vdd_x $level(vdd)
lappend span(vdd) $vdd_x
vwire metal4 $driver_vss_x $vss_y $bottom_vss_y

# Tail
# The split line takes the tail 1.8 um from the array centre, so its drop is nearly alike on both
# halves.
set tail_x [strip tail_top 0]
via2 $tail_x $tail_y
via3 $tail_x $tail_y
vwire metal4 $tail_x $tail_y $split_y
via3 $tail_x $split_y
via2 $tail_x $split_y
foreach {left right} {tail_top tail_a tail_a tail_b} {
    via2 [strip $left 1] $tail_y
    via2 [strip $right 0] $tail_y
    hwire metal3 $tail_y [strip $left 1] [strip $right 0]
}
foreach name {tail_top tail_a tail_b} {
    set x [finger $name 0]
    via2 $x [pad $name -1]
    vwire metal3 $x [pad $name -1] $nbias_y
    ring_tap $name $bottom_vss_y
    via3 [lindex $mos($name) 0] $bottom_vss_y
}
hwire metal3 $nbias_y [finger tail_top 0] [finger tail_b 0]
set x [strip tail_b 1]
via2 $x $tail_y
via3 $x $tail_y
vwire metal4 $x $tail_y $bottom_vss_y
ring_strip_tie tail_b
hwire metal4 $bottom_vss_y $vss_x $driver_vss_x

# Gate resistors
# rg holds a dummy, xrgl, xrgh and a dummy at a pitch of 2.48 um, heads 3.975 um from the centre.
# Each head lands on 20 via2 cuts through metal2 and metal3 plates, and the GH and GL ports sit
# on the plates of the lower heads, so the wire that carries the trim current on to the steering
# rows adds nothing to the gate voltages.
foreach k {0 1 2 3} {
    set head_x($k) [expr {$resistor_x + ($k - 1.5) * 2.48}]
}
foreach k {0 3} {
    rppd_dummy $head_x($k) $resistor_y
}
set top [expr {$resistor_y + 3.975}]
set bottom [expr {$resistor_y - 3.975}]
rect metal2 [expr {$head_x(1) - 0.93}] [expr {$top - 0.2}] [expr {$head_x(2) + 0.93}] [expr {$top + 2.17}]
rect metal3 [expr {$head_x(1) - 0.93}] [expr {$top - 0.25}] [expr {$head_x(2) + 0.93}] [expr {$top + 2.22}]
foreach k {1 2} {
    rect metal2 [expr {$head_x($k) - 0.93}] [expr {$bottom - 2.17}] [expr {$head_x($k) + 0.93}] [expr {$bottom + 0.2}]
    rect metal3 [expr {$head_x($k) - 0.93}] [expr {$bottom - 2.22}] [expr {$head_x($k) + 0.93}] [expr {$bottom + 0.25}]
    foreach dx {-0.63 -0.21 0.21 0.63} {
        foreach dy {0 0.49 0.98 1.47 1.96} {
            via2 [expr {$head_x($k) + $dx}] [expr {$top + $dy}]
            via2 [expr {$head_x($k) + $dx}] [expr {$bottom - $dy}]
        }
    }
}

# Lower heads down to the GL and GH lines
set band_y [expr {$bottom - 1.5}]
foreach {k net} {1 gl 2 gh} {
    via3_block $head_x($k) $band_y 4 1
    via4_block $head_x($k) $band_y 4 1
    vband metal5 $head_x($k) $band_y $level($net) 1.8
    lappend span($net) $head_x($k)
}

# VB from the upper plate to the unit gates
set vb_plate_y [expr {$top + 1.0}]
hwire metal3 $vb_plate_y $vb_x $head_x(1)
via3 $vb_x $vb_plate_y
vwire metal4 $vb_x $vb_y $vb_plate_y

# Resistor ring to the VSS trunk
set tie_x [expr {[lindex $resistor_outline 0] - 0.5}]
rect metal1 [expr {$tie_x - 0.3}] [expr {$resistor_y - 0.5}] \
    [expr {[lindex $resistor_outline 0] + 0.54}] [expr {$resistor_y + 0.5}]
via via1 metal1 metal2 $tie_x $resistor_y
via2 $tie_x $resistor_y
hwire metal3 $resistor_y $vss_x $tie_x
via3 $vss_x $resistor_y

# Tracks and lines in metal5
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    hband metal5 $level($net) [lindex $xs 0] [lindex $xs end] 0.6
}

# VSS trunk
vwire metal4 $vss_x $bottom_vss_y $resistor_y

# PORTS
set ports [list VB metal3 $resistor_x [expr {$top + 1.0}] \
               GH metal3 $head_x(2) [expr {$bottom - 0.5}] \
               GL metal3 $head_x(1) [expr {$bottom - 0.5}]]
foreach group {4 3 2 1 0} {
    lappend ports T$group metal3 {*}$input($group)
}
lappend ports NBIAS metal3 [finger tail_a 0] $nbias_y VDD metal4 $vdd_x $level(vdd) VSS metal4 $vss_x $array_y
label_ports $ports

write_cell gr_trim
