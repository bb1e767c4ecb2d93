load gr_trim -silent
source [file join [file dirname [info script]] geometry.tcl]

# PARAMETERS
set unit_length 10
set unit_width 1
set slot_pitch [expr {[outline_width $unit_length 2] + 1.0}]
set array_x 260.0
set array_y 30.0
set track_base [expr {$array_y + 4.0}]
set track_pitch 2.0
set lower_row_y [expr {$array_y + 26.0}]
set upper_row_y [expr {$lower_row_y + 24.0}]
set gl_line_y [expr {$lower_row_y + 10.0}]
set gh_line_y [expr {$lower_row_y + 8.0}]
set upper_common_y [expr {$upper_row_y + 6.0}]
set tail_y 0.0
set driver_pitch 5.0
set logic_vias {viasrc 0 viadrn 0}
set index 0
foreach net {group0 fixed group1 group2 group3 group4} {
    set level($net) [expr {$track_base + $index * $track_pitch}]
    incr index
}
set level(gl) $gl_line_y
set level(gh) $gh_line_y
set level(upper4) $upper_common_y

# Metal1 gate bar on one pad row over fingers first to last, with a via1 at the first finger
proc gate_tap {name first last side} {
    lassign $::mos($name) cx cy w l nf
    set y [pad $name $side]
    rect metal1 [expr {[finger $name $first] - $l / 2.0 + 0.06}] [expr {$y - 0.105}] \
        [expr {[finger $name $last] + $l / 2.0 - 0.06}] [expr {$y + 0.105}]
    set x [finger $name $first]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    return [list $x $y]
}

# Gate bar raised to metal3
proc gate_bar {name first last side} {
    lassign [gate_tap $name $first $last $side] x y
    via2 $x $y
    return [list $x $y]
}

# Metal2 stub from the middle of strip k to the line at side 1 (above) or -1 (below)
proc stub {name k side} {
    lassign $::mos($name) cx cy w l nf
    set x [strip $name $k]
    set y [expr {$cy + 1.6 * $side}]
    rect metal2 [expr {$x - 0.15}] [expr {min($cy, $y)}] [expr {$x + 0.15}] [expr {max($cy, $y)}]
    return [list $x $y]
}

# Via stack from a metal2 line up to a metal4 riser and the metal5 track of net
proc riser {x y net} {
    set track $::level($net)
    via2 $x $y
    via3 $x $y
    vwire metal4 $x $y $track
    via4 $x $track
    lappend ::span($net) $x
}

# Finger j shorted to its strips, gate included
proc short_finger {name j} {
    gate_tap $name $j $j 1
    dummy $name $j
}

# Metal1 from the last strip to the ring
proc ring_strip_tie {name} {
    lassign $::mos($name) cx cy w l nf
    set reach [expr {min($w / 2.0 - 0.1, 1.0)}]
    set ring [expr {$cx + $nf * ($l + 0.38) / 2.0 + 0.59}]
    rect metal1 [expr {[strip $name $nf] - 0.15}] [expr {$cy - $reach}] $ring [expr {$cy + $reach}]
}

# Tab below the middle of the bottom ring, up to a metal3 line at y
proc ring_tap {name y} {
    lassign $::mos($name) cx cy w l nf
    rect metal1 [expr {$cx - 0.2}] $y [expr {$cx + 0.2}] [expr {$cy - $w / 2.0 - 0.59}]
    via via1 metal1 metal2 $cx $y
    via2 $cx $y
}

# PLACEMENT

# Divider array
# One row of two-finger slots about the array centre, with a dummy slot at each end. The centre
# slot holds the group 0 unit and the fixed unit on a shared source strip. Group 1 takes one
# finger of each slot beside it, and each of those slots shorts its other finger to the drain.
# Groups 4, 3 and 2 take slots in mirrored pairs, so every group has its centroid on the
# centre, and the pairs alternate so that the mean square distance from the centre is within
# 20% for groups 4, 3 and 2 (30, 29 and 25 slots squared).
set slot_groups {group4 group3 group4 group2 group4 group3 group4}
set slots {}
for {set p -9} {$p <= 9} {incr p} {
    set name slot[expr {$p + 9}]
    set x [expr {$array_x + $p * $slot_pitch}]
    device sg13_lv_nmos $name $x $array_y $unit_width $unit_length 2 viagate 0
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
    lappend slots [list $name $p $content]
}

# Steering pairs in two rows above the array, each pair one device with the GL fingers first
# Group 4 fills the upper row alone. The lower row holds groups 3 to 0 and the fixed device,
# each followed by its two drivers.
set upper_left [expr {$array_x - 185.0}]
set lower_left [expr {$upper_left + 10.0}]
set steering {}
set x $upper_left
foreach {group units row} {4 16 upper 3 8 lower 2 4 lower 1 2 lower 0 1 lower} {
    if {$row eq "lower" && $group == 3} {
        set x $lower_left
    }
    set nf [expr {2 * $units}]
    set width [outline_width $unit_length $nf]
    set row_y [expr {$row eq "upper" ? $upper_row_y : $lower_row_y}]
    device sg13_lv_nmos steer$group [expr {$x + $width / 2.0}] $row_y $unit_width $unit_length $nf viagate 0
    lappend steering [list $group $units $row]
    set driver_x($group) [expr {$x + $width + 3.0}]
    set x [expr {$driver_x($group) + 2 * $driver_pitch + 3.0}]
}
set width [outline_width $unit_length 1]
device sg13_lv_nmos steer_fixed [expr {$x + $width / 2.0}] $lower_row_y $unit_width $unit_length 1 viagate 0
set row_right [expr {$x + $width}]

# Switch drivers, an inverter and a second stage a group, PMOS over NMOS
foreach entry $steering {
    lassign $entry group units row
    set cy [expr {$row eq "upper" ? $upper_row_y : $lower_row_y}]
    foreach stage {invert drive} column {0 1} {
        set x [expr {$driver_x($group) + $column * $driver_pitch}]
        device sg13_lv_pmos ${stage}${group}_p $x [expr {$cy + 3.2}] 1 0.13 1 {*}$logic_vias
        device sg13_lv_nmos ${stage}${group}_n $x [expr {$cy - 3.2}] 0.5 0.13 1 {*}$logic_vias
    }
}

# Tail under the array centre
set tail_gap 8.0
device sg13_lv_nmos tail_top $array_x $tail_y 32 4 1
device sg13_lv_nmos tail_a [expr {$array_x + $tail_gap}] $tail_y 8 4 1
device sg13_lv_nmos tail_b [expr {$array_x + 2 * $tail_gap}] $tail_y 8 4 1

# Gate resistors left of the steering rows, dummy xrgh xrgl dummy
set resistor_x [expr {$upper_left - 30.0}]
set resistor_y [expr {$gl_line_y + 10.0}]
box 0 0 0 0
magic::gencell sg13g2::rppd rg w 2 l 7.47 nx 4 bar 0 res_diff_spacing 0.65 end_spacing 0.65
set resistor_outline [place rg $resistor_x $resistor_y]

# WIRING

set vss_x [expr {$resistor_x - 12.0}]
set vb_x [expr {$resistor_x - 8.0}]
set vdd_x [expr {$row_right + 6.0}]
set array_vss_y [expr {$array_y - 4.0}]
set split_y [expr {$array_y - 1.6}]
set vb_y [pad slot9 1]
set bottom_vss_y [expr {$tail_y - 22.0}]
set nbias_y [expr {$tail_y - 19.0}]
set common_drop_x [expr {$upper_left + 5.0}]

# Divider array
# Sources meet on a metal2 line under the array, gates on a metal3 line along the top pads, and
# each drain rises in metal4 to the track of its group.
set split_x {}
foreach entry $slots {
    lassign $entry name p content
    switch $content {
        dummy {
            short_finger $name 0
            short_finger $name 1
            ring_strip_tie $name
        }
        centre {
            gate_bar $name 0 1 1
            riser {*}[stub $name 0 1] group0
            riser {*}[stub $name 2 1] fixed
            lappend split_x [lindex [stub $name 1 -1] 0]
        }
        half {
            set active [expr {$p > 0 ? 0 : 1}]
            gate_bar $name $active $active 1
            set spare [expr {1 - $active}]
            short_finger $name $spare
            # The drain stub and the shorted gate plate left a 0.15 um notch (M2.b), so metal2 fills it
            set gate [finger $name $spare]
            set edge [expr {$gate + ($active - $spare) * ($unit_length / 2.0 - 0.11)}]
            set x [strip $name 1]
            rect metal2 [expr {min($x - 0.15, $edge)}] $array_y [expr {max($x + 0.15, $edge)}] [expr {$array_y + 0.865}]
            riser {*}[stub $name 1 1] group1
            lappend split_x [lindex [stub $name [expr {2 * $active}] -1] 0]
        }
        default {
            gate_bar $name 0 1 1
            riser {*}[stub $name 1 1] $content
            lappend split_x [lindex [stub $name 0 -1] 0] [lindex [stub $name 2 -1] 0]
        }
    }
    ring_tap $name $array_vss_y
}
set split_x [lsort -real $split_x]
hwire metal2 $split_y [lindex $split_x 0] [lindex $split_x end]
hwire metal3 $vb_y $vb_x [strip slot18 2]
via3 $vb_x $vb_y
hwire metal3 $array_vss_y $vss_x [strip slot18 2]

# Steering devices
# Even strips hold the group node, odd strips the GL side and then the GH side. The lower row
# takes its group nodes down to their tracks and GL and GH up to their lines, and the upper row
# the other way round.
proc steering_wires {name units row} {
    lassign $::mos($name) cx cy w l nf
    set common_side [expr {$row eq "upper" ? 1 : -1}]
    set group [string index $name end]
    foreach net {common gl gh} {
        set xs($net) {}
    }
    for {set k 0} {$k <= $nf} {incr k} {
        if {$units == 1} {
            set net [lindex {gl common gh} $k]
        } elseif {$k % 2 == 0} {
            set net common
        } elseif {$k < $units} {
            set net gl
        } else {
            set net gh
        }
        set side [expr {$net eq "common" ? $common_side : -$common_side}]
        lassign [stub $name $k $side] x y($net)
        lappend xs($net) $x
    }
    foreach net {common gl gh} {
        set first [lindex $xs($net) 0]
        set last [lindex $xs($net) end]
        if {$first != $last} {
            hwire metal2 $y($net) $first $last
        }
        switch $net {
            common { set target [expr {$row eq "upper" ? "upper4" : "group$group"}] }
            gl { set target gl }
            gh { set target gh }
        }
        riser [expr {$net eq "gh" ? $last : $first}] $y($net) $target
    }
    set gl_gate [gate_bar $name 0 [expr {$units - 1}] 1]
    set gh_gate [gate_bar $name $units [expr {2 * $units - 1}] -1]
    return [list $gl_gate $gh_gate]
}

foreach entry $steering {
    lassign $entry group units row
    set gates($group) [steering_wires steer$group $units $row]
}

# Fixed device, gate at VDD
riser {*}[stub steer_fixed 0 -1] fixed
riser {*}[stub steer_fixed 1 1] gh
lassign [gate_bar steer_fixed 0 0 1] x y
vwire metal3 $x $y [expr {$lower_row_y + 5.6}]

# Drivers
# A logic device takes its source on the left strip and its drain on the right one, each through
# a via1 at the middle of the strip. The inverter drives the GH gates and the second stage, and
# the second stage the GL gates.
proc strip_tap {name k side} {
    lassign $::mos($name) cx cy w l nf
    set x [strip $name $k]
    rect metal1 [expr {$x - 0.15}] [expr {$cy - 0.15}] [expr {$x + 0.15}] [expr {$cy + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$cy - 0.1}] [expr {$x + 0.1}] [expr {$cy + 0.1}]
    set end [expr {$cx + $side * 1.35}]
    rect metal2 [expr {min($x, $end) - 0.15}] [expr {$cy - 0.105}] [expr {max($x, $end) + 0.15}] [expr {$cy + 0.105}]
}
proc ring_tab {name side} {
    lassign $::mos($name) cx cy w l nf
    set ring [expr {$cx + $side * ($nf * ($l + 0.38) / 2.0 + 0.51)}]
    set end [expr {$cx + $side * ($nf * ($l + 0.38) / 2.0 + 1.2)}]
    rect metal1 [expr {min($ring, $end) - 0.15}] [expr {$cy - 0.2}] [expr {max($ring, $end) + 0.15}] [expr {$cy + 0.2}]
    return $end
}
foreach entry $steering {
    lassign $entry group units row
    set cy [expr {$row eq "upper" ? $upper_row_y : $lower_row_y}]
    set vdd_y [expr {$cy + 5.6}]
    set vss_y [expr {$cy - 5.8}]
    foreach stage {invert drive} column {0 1} {
        set x [expr {$driver_x($group) + $column * $driver_pitch}]
        set p ${stage}${group}_p
        set n ${stage}${group}_n
        strip_tap $p 0 -1
        strip_tap $p 1 1
        strip_tap $n 0 -1
        strip_tap $n 1 1
        rect metal2 [expr {$x - 0.15}] [pad $n 1] [expr {$x + 0.15}] [pad $p -1]
        rect metal2 [expr {$x - 0.1}] [expr {[pad $p 1] - 0.1}] [expr {$x + 0.1}] [expr {[pad $p 1] + 0.65}]
        rect metal2 [expr {$x - 0.1}] [expr {[pad $n -1] - 0.65}] [expr {$x + 0.1}] [expr {[pad $n -1] + 0.1}]
        set source [expr {$x - 1.2}]
        set drain [expr {$x + 1.2}]
        rect metal2 [expr {$source - 0.15}] [expr {$cy - 0.15}] [expr {$source + 0.15}] $vdd_y
        via2 $source $vdd_y
        rect metal2 [expr {$source - 0.15}] $vss_y [expr {$source + 0.15}] [expr {$cy - 3.2}]
        via2 $source $vss_y
        foreach device [list $p $n] {
            ring_tab $device -1
            lassign $::mos($device) dx dy
            rect via1 [expr {$source - 0.1}] [expr {$dy - 0.1}] [expr {$source + 0.1}] [expr {$dy + 0.1}]
        }
        rect metal2 [expr {$drain - 0.15}] [expr {$cy - 3.2}] [expr {$drain + 0.15}] [expr {$cy + 3.2}]
        set gate_x($column) $x
        set drain_x($column) $drain
    }

    # Input and gate lines
    set input_y [expr {$cy + 2.0}]
    via2 $gate_x(0) $input_y
    set input($group) [list $gate_x(0) $input_y]
    lassign $gates($group) gl_gate gh_gate
    lassign $gl_gate x y
    hwire metal3 $y $x $drain_x(1)
    via2 $drain_x(1) $y
    lassign $gh_gate x y
    hwire metal3 $y $x $gate_x(1)
    via2 $drain_x(0) $y
    via2 $gate_x(1) $y
    set line_end($row) [expr {$driver_x($group) + $driver_pitch + 2.0}]
}

# Row rails
foreach entry $steering {
    lassign $entry group units row
    set cy [expr {$row eq "upper" ? $upper_row_y : $lower_row_y}]
    ring_tap steer$group [expr {$cy - 5.8}]
}
ring_tap steer_fixed [expr {$lower_row_y - 5.8}]
foreach {row cy left} [list upper $upper_row_y $upper_left lower $lower_row_y $lower_left] {
    set right [expr {$row eq "upper" ? $line_end(upper) : $row_right}]
    hwire metal3 [expr {$cy + 5.6}] [expr {$left - 1.0}] $vdd_x
    hwire metal3 [expr {$cy - 5.8}] $vss_x $right
    via3 $vdd_x [expr {$cy + 5.6}]
    via3 $vss_x [expr {$cy - 5.8}]
}

# Group 4 of the upper row drops to its track left of the lower row
via4 $common_drop_x $upper_common_y
vwire metal4 $common_drop_x $level(group4) $upper_common_y
via4 $common_drop_x $level(group4)
lappend span(upper4) $common_drop_x
lappend span(group4) $common_drop_x

# Tail
# The split line takes the tail at the array centre, so its drop is alike on both halves.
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
hwire metal4 $bottom_vss_y $vss_x $x

# Gate resistors
# rg holds a dummy, xrgh, xrgl and a dummy at a pitch of 2.48 um, heads 3.975 um from the centre.
# Each head lands on 20 via2 cuts through metal2 and metal3 plates, and the GH and GL ports sit
# on the plates of the lower heads, so the wire that carries the trim current to the steering
# rows adds nothing to the gate voltages.
foreach k {0 1 2 3} {
    set head_x($k) [expr {$resistor_x + ($k - 1.5) * 2.48}]
}
foreach k {0 3} {
    rect metal1 [expr {$head_x($k) - 0.9}] [expr {$resistor_y + 3.9}] \
        [expr {$head_x($k) + 0.9}] [expr {$resistor_y + 4.9}]
    rect metal1 [expr {$head_x($k) - 0.9}] [expr {$resistor_y - 4.9}] \
        [expr {$head_x($k) + 0.9}] [expr {$resistor_y - 3.9}]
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

# Lower heads down to the GH and GL lines
set band_y [expr {$bottom - 1.5}]
foreach {k net} {1 gh 2 gl} {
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

# Supply trunks
vwire metal4 $vss_x $bottom_vss_y $resistor_y
vwire metal4 $vdd_x [expr {$lower_row_y + 5.6}] [expr {$upper_row_y + 5.6}]

# PORTS
set index 1
set ports [list VB metal3 $resistor_x [expr {$top + 1.0}] \
               GH metal3 $head_x(1) [expr {$bottom - 0.5}] \
               GL metal3 $head_x(2) [expr {$bottom - 0.5}]]
foreach group {4 3 2 1 0} {
    lappend ports T$group metal3 {*}$input($group)
}
lappend ports NBIAS metal3 [finger tail_a 0] $nbias_y VDD metal4 $vdd_x [expr {$lower_row_y + 10.0}] VSS metal4 $vss_x $array_y
foreach {name layer x y} $ports {
    box [fmt [expr {$x - 0.2}]] [fmt [expr {$y - 0.2}]] [fmt [expr {$x + 0.2}]] [fmt [expr {$y + 0.2}]]
    label $name c $layer
    port make $index
    incr index
}

select top cell
writeall force
gds write gr_trim.gds
quit -noprompt
