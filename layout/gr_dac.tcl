load gr_dac -silent
source [file join [file dirname [info script]] geometry.tcl]

# PARAMETERS
# Widths in um. A series finger is the schematic's total width over the element size, rounded
# to 10 nm so that the generator keeps its device on grid.
set ladder_length 9.45
set leg_finger_width 7.95
array set series_width {8 31.92 7 23.93 6 16.11 5 16.16 4 16.17 3 16.22 2 16.19 1 16.13}
array set element_size {8 4 7 3 6 2 5 2 4 2 3 2 2 2 1 2 0 2 end 2}
array set switch_fingers {8 16 7 8 6 4 5 2 4 1 3 1 2 1 1 1 0 1 end 1}
array set switch_length {8 1 7 1 6 1 5 1 4 1 3 2 2 4 1 8 0 16 end 16}
set switch_finger_width 0.5
set tail_top {64 4}
set tail_foot {8 4}
set leak_replica {3 10}
set leak_mirror {1 4}
set invert_p {1 0.13}
set invert_n {0.5 0.13}
set drive_p {0.5 0.13}
set drive_n {2 0.13}

# Every finger a dummy, tied to the ring
proc dummy_device {name y} {
    lassign $::mos($name) cx cy w l nf
    for {set j 0} {$j < $nf} {incr j} {
        dummy $name $j
    }
    ring_strip_tie $name
    ring_tap $name $y
}

# PLACEMENT

# Ladder elements
# A device has a dummy finger at each end. Its odd strips face the node on its left and its even
# strips the node on its right.
proc finger_width {total n} {
    return [expr {round($total / $n / 0.01) * 0.01}]
}

proc leg {kind bit} {
    global element_size leg_finger_width series_width
    set n $element_size($bit)
    if {$kind eq "series"} {
        set w [finger_width $series_width($bit) $n]
    } else {
        set w $leg_finger_width
    }
    set names {}
    foreach suffix [lrange {a b c d} 0 [expr {$n - 1}]] {
        lappend names [list ${kind}${bit}_$suffix $n $w]
    }
    return $names
}

set row_left 30.0
set row_pitch 15.0
set device_gap 1.0
set top_row_y 200.0

# Bit 8 and bit 7 array
# Three rows of seven devices hold the series, lower and upper elements of bits 8 and 7, and
# the devices of every element have their centroid on the array centre. Bit 8 takes pairs of
# slots mirrored through the centre, and each bit 7 element three slots that sum to it. Slots
# are listed from column -3 to 3, and a ring of dummy devices surrounds the array. Each element
# takes its slots in an order where only one of its joins crosses the centre.
set column_pitch [expr {[outline_width $ladder_length 6] + $device_gap}]
set end_width [outline_width $ladder_length 2]
set array_cx [expr {$row_left + $end_width + $device_gap + 3.5 * $column_pitch - $device_gap / 2.0}]
set end_offset [expr {3.5 * $column_pitch + $device_gap / 2.0 + $end_width / 2.0}]
set array_right [expr {$array_cx + $end_offset + $end_width / 2.0}]
set slots(1) {lower8_a upper8_c upper7_b series7_c lower7_c lower8_c upper8_a}
set slots(0) {series8_a lower7_a series8_b series7_b series8_c upper7_a series8_d}
set slots(-1) {upper8_d lower8_b upper7_c series7_a lower7_b upper8_b lower8_d}
foreach bit {8 7} {
    foreach kind {series lower upper} {
        foreach entry [leg $kind $bit] {
            lassign $entry name n w
            set size($name) [list $n $w]
        }
    }
}
set dummies {}
foreach r {2 1 0 -1 -2} {
    set cy [expr {$top_row_y - (2 - $r) * $row_pitch}]
    set array_y($r) $cy
    set core [expr {max(-1, min(1, $r))}]
    foreach c {-3 -2 -1 0 1 2 3} name $slots($core) {
        lassign $size($name) n w
        set x [expr {$array_cx + $c * $column_pitch}]
        if {$core == $r} {
            device sg13_lv_nmos $name $x $cy $w $ladder_length [expr {$n + 2}]
            set slot($name) $r
        } else {
            set name dummy[expr {$r > 0 ? "top" : "bottom"}][expr {$c + 3}]
            device sg13_lv_nmos $name $x $cy $leg_finger_width $ladder_length [expr {$n + 2}]
            lappend dummies $name
        }
    }
    foreach side {-1 1} {
        set name dummy[expr {$side > 0 ? "right" : "left"}][expr {$r + 2}]
        device sg13_lv_nmos $name [expr {$array_cx + $side * $end_offset}] $cy \
            $leg_finger_width $ladder_length 2
        lappend dummies $name
    }
}

# Nets of the array
# Each net gets a metal5 track of its own, ordered from the top by the mean height of its
# nodes, with the two leg tops first and the two nets that leave downwards last. The leg tops
# only feed the saturated top devices, so they keep narrow tracks above the array, clear of
# the OUT and DUMP trunks. Every other join is wide and has four cuts or more a via.
# The series 8 tracks and the rung6 track are narrower on purpose. They add the wire that the
# rest of the ladder lacks against the bit 8 and bit 7 legs. The rung6 width brings the two
# sides of the bit 7 split within 1 ohm in scripts/ladder_wire.py, and the series 8 width gives
# the least shift of the DNL at 255 to 256 in make rc-check. Rerun both after any change here.
foreach bit {8 7} {
    foreach kind {series lower upper} {
        switch $kind {
            series { set ends [list rung[expr {$bit - 1}] rung$bit] }
            lower { set ends [list mid$bit rung$bit] }
            upper { set ends [list top$bit mid$bit] }
        }
        set names [lmap entry [leg $kind $bit] {lindex $entry 0}]
        set count [llength $names]
        set net [lindex $ends 0]
        for {set i 0} {$i < $count} {incr i} {
            set name [lindex $names $i]
            lappend terminals($net) [list $name 1]
            set net [expr {$i == $count - 1 ? [lindex $ends 1] : "${kind}${bit}_[expr {$i + 1}]"}]
            lappend terminals($net) [list $name -1]
        }
    }
}
set ranked {}
foreach net [lsort [array names terminals]] {
    if {$net in {top7 top8 rung6 rung8}} {
        continue
    }
    set total 0.0
    foreach terminal $terminals($net) {
        lassign $terminal name side
        set total [expr {$total + $array_y($slot($name)) + 2.0 * $side}]
    }
    lappend ranked [list [expr {$total / [llength $terminals($net)]}] $net]
}
set track_nets [concat {top7 top8} [lmap entry [lsort -real -decreasing -index 0 $ranked] {lindex $entry 1}] {rung6 rung8}]
set join_width 2.3
set join_pitch 2.9
set stub_width 2.0
array set track_width {series8_1 1.33 series8_2 1.33 series8_3 1.33 rung6 0.66}
set track_y(top7) [expr {$array_y(2) + 3.6}]
set track_y(top8) [expr {$array_y(2) + 1.6}]
set index 0
foreach net [lrange $track_nets 2 end] {
    set track_y($net) [expr {$array_y(2) - 3.0 - $join_pitch * $index}]
    if {![info exists track_width($net)]} {
        set track_width($net) $join_width
    }
    incr index
}
set track_width(top8) 0.6
set track_width(top7) 0.6

# Ladder rows below the array
# Each row is a chain of devices in series from left to right, broken where a block ends.
set ladder_top_y [expr {$array_y(-2) - $row_pitch}]
set rows {}
foreach bit {6 5 4 3 2 1} {
    lappend rows [list [concat [leg series $bit] [lreverse [leg lower $bit]] [lreverse [leg upper $bit]]]]
}
lappend rows [list [concat [leg upper end] [leg lower end] [lreverse [leg lower 0]] [lreverse [leg upper 0]]]]

set row_count [llength $rows]
set row_right $array_right
for {set r 0} {$r < $row_count} {incr r} {
    set cy [expr {$ladder_top_y - $r * $row_pitch}]
    set row_y($r) $cy
    set x $row_left
    set block_index 0
    foreach block [lindex $rows $r] {
        set members {}
        foreach entry $block {
            lassign $entry name n w
            set nf [expr {$n + 2}]
            set width [outline_width $ladder_length $nf]
            device sg13_lv_nmos $name [expr {$x + $width / 2.0}] $cy $w $ladder_length $nf
            lappend members [list $name $n]
            set x [expr {$x + $width + $device_gap}]
        }
        set block_devices($r,$block_index) $members
        incr block_index
    }
    set block_count($r) $block_index
    set row_end($r) [expr {$x - $device_gap}]
    set row_right [expr {max($row_right, $row_end($r))}]
}

# Switch pairs, one cell a bit to the right of the ladder
# Strips that are even face the leg top. Odd strips below the middle go to OUT and the others
# to DUMP; a one-finger pair puts the top between OUT and DUMP instead.
# The bit 8 top line sits on the track of its leg top, and bit 7 one row pitch lower.
set switch_x [expr {$row_right + 14.0}]
set switch_bits {8 7 6 5 4 3 2 1 0}
set switch_y(8) [expr {$track_y(top8) - 1.6}]
set switch_y(7) [expr {$switch_y(8) - $row_pitch}]
foreach bit {6 5 4 3 2 1 0} r {0 1 2 3 4 5 6} {
    set switch_y($bit) [expr {$row_y($r) + 0.4}]
}
foreach bit $switch_bits {
    set nf [expr {2 * $switch_fingers($bit)}]
    set width [outline_width $switch_length($bit) $nf]
    device sg13_lv_pmos switch$bit [expr {$switch_x + $width / 2.0}] $switch_y($bit) \
        $switch_finger_width $switch_length($bit) $nf viagate 0
}
set end_y [expr {$row_y([expr {$row_count - 1}]) - $row_pitch}]
set width [outline_width $switch_length(end) 1]
set switch_y(end) [expr {$end_y + 0.4}]
device sg13_lv_pmos switchend [expr {$switch_x + $width / 2.0}] $switch_y(end) \
    $switch_finger_width $switch_length(end) 1 viagate 0

# Drivers, an inverter and two final stages a bit in columns of PMOS over NMOS
set driver_x [expr {$switch_x + [outline_width 1 32] + 12.0}]
set driver_pitch 5.0
set logic_vias {viasrc 0 viadrn 0}
foreach bit $switch_bits {
    set column 0
    foreach stage {invert drive_out drive_dump} {
        set sizes(p) [expr {$stage eq "invert" ? $invert_p : $drive_p}]
        set sizes(n) [expr {$stage eq "invert" ? $invert_n : $drive_n}]
        set x [expr {$driver_x + $column * $driver_pitch}]
        device sg13_lv_pmos ${stage}${bit}_p $x [expr {$switch_y($bit) + 3.2}] {*}$sizes(p) 1 {*}$logic_vias
        device sg13_lv_nmos ${stage}${bit}_n $x [expr {$switch_y($bit) - 3.2}] {*}$sizes(n) 1 {*}$logic_vias
        incr column
    }
}

# Tail units and leakage mirror, below the bit 8 end of the ladder
set tail_x [expr {$row_right - 40.0}]
set tail_y [expr {$row_y(2) - 4.0}]
foreach {unit offset} {1 0.0 2 12.0} {
    set x [expr {$tail_x + $offset}]
    device sg13_lv_nmos tail$unit $x $tail_y {*}$tail_top 1
    device sg13_lv_nmos tail${unit}_foot $x [expr {$tail_y - 40.0}] {*}$tail_foot 1
}
set leak_x [expr {$tail_x + 30.0}]
device sg13_lv_nmos leak $leak_x [expr {$tail_y + 20.0}] {*}$leak_replica 1
device sg13_lv_nmos leak_diode $leak_x [expr {$tail_y + 5.0}] {*}$leak_mirror 1
device sg13_lv_nmos leak_sink $leak_x [expr {$tail_y - 2.0}] {*}$leak_mirror 1

# WIRING

# Ladder rails
# Every row has a gate line on the top pads, which rises to the VDD trunk, and a VSS line under
# its rings, which a metal4 trunk beside the VDD trunk joins.
set vdd_x [expr {$row_left - 4.0}]
set vss_x [expr {$row_left - 7.0}]
set rail_lines {}
foreach r {2 1 0 -1 -2} {
    lappend rail_lines $array_y($r) $array_right [expr {abs($r) < 2}]
}
for {set r 0} {$r < $row_count} {incr r} {
    lappend rail_lines $row_y($r) $row_end($r) 1
}
foreach {cy end gated} $rail_lines {
    if {$gated} {
        set gate_y [expr {$cy + $leg_finger_width / 2.0 + 0.22}]
        hwire metal3 $gate_y $vdd_x $end
        via3 $vdd_x $gate_y
    }
    hwire metal3 [expr {$cy - 5.3}] $vss_x $end
    via3 $vss_x [expr {$cy - 5.3}]
}
vwire metal4 $vdd_x $row_y([expr {$row_count - 1}]) [expr {$top_row_y + 10.0}]
vwire metal4 $vss_x [expr {$top_row_y - 5.3}] [expr {$row_y([expr {$row_count - 1}]) - 5.3}]

# Array devices
# The node lines of a device span all its strips, and each node rises in metal4 at an offset
# of its own within the column to its track.
set offsets {-12.5 -7.5 -2.5 2.5 7.5 12.5}
foreach name $dummies {
    dummy_device $name [expr {[lindex $mos($name) 1] - 5.3}]
}
foreach name [lsort [array names slot]] {
    lassign $mos($name) cx cy w l nf
    set n [expr {$nf - 2}]
    dummy $name 0
    dummy $name [expr {$n + 1}]
    for {set k 1} {$k <= $n + 1} {incr k} {
        via2 [strip $name $k] [expr {$cy + ($k % 2 == 1 ? 2.0 : -2.0)}]
    }
    foreach side {1 -1} {
        hwire metal3 [expr {$cy + 2.0 * $side}] [strip $name 1] [strip $name [expr {$n + 1}]]
    }
    for {set k 1} {$k <= $n} {incr k} {
        via2 [finger $name $k] [pad $name 1]
        hwire metal3 [pad $name 1] [finger $name $k] [finger $name $k]
    }
    ring_tap $name [expr {$cy - 5.3}]
}
foreach net $track_nets {
    set track_x($net) {}
    foreach terminal $terminals($net) {
        lassign $terminal name side
        lassign $mos($name) cx cy
        set r $slot($name)
        set x [expr {$cx + [lindex $offsets [expr {2 * (1 - $r) + ($side > 0 ? 0 : 1)}]]}]
        set y [expr {$cy + 2.0 * $side}]
        via3_block $x $y 4 1
        vband metal4 $x $y $track_y($net) $stub_width
        via4_block $x $track_y($net) 4 [expr {$track_width($net) > 1.0 ? 2 : 1}]
        lappend track_x($net) $x
    }
}

# Ladder rows
# Node j of a block runs on a metal3 line 2 um above the row centre when j is even and 2 um
# below it when j is odd, so neighbouring devices meet on one straight line. Gates take a via2
# on each top pad.
for {set r 0} {$r < $row_count} {incr r} {
    set cy $row_y($r)
    for {set b 0} {$b < $block_count($r)} {incr b} {
        set members $block_devices($r,$b)
        set count [llength $members]
        for {set j 0} {$j <= $count} {incr j} {
            set node_strips($r,$b,$j) {}
            set node_y($r,$b,$j) [expr {$cy + ($j % 2 == 0 ? 2.0 : -2.0)}]
        }
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $members $i] name n
            dummy $name 0
            dummy $name [expr {$n + 1}]
            for {set k 1} {$k <= $n + 1} {incr k} {
                set j [expr {$i + ($k % 2 == 0 ? 1 : 0)}]
                lappend node_strips($r,$b,$j) [strip $name $k]
                via2 [strip $name $k] $node_y($r,$b,$j)
            }
            for {set k 1} {$k <= $n} {incr k} {
                via2 [finger $name $k] [pad $name 1]
                hwire metal3 [pad $name 1] [finger $name $k] [finger $name $k]
            }
            ring_tap $name [expr {$cy - 5.3}]
        }
        for {set j 0} {$j <= $count} {incr j} {
            set xs [lsort -real $node_strips($r,$b,$j)]
            hwire metal3 $node_y($r,$b,$j) [lindex $xs 0] [lindex $xs end]
            if {[llength $xs] > 1} {
                set node_x($r,$b,$j) [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
            } else {
                set node_x($r,$b,$j) [lindex $xs 0]
            }
        }
        set block_nodes($r,$b) $count
    }
}

# Links between rows, in metal4 through the channel below the upper row
proc link {upper b1 j1 b2 j2} {
    global node_x node_y row_y row_pitch
    set lower [expr {$upper + 1}]
    set x1 $node_x($upper,$b1,$j1)
    set y1 $node_y($upper,$b1,$j1)
    set x2 $node_x($lower,$b2,$j2)
    set y2 $node_y($lower,$b2,$j2)
    set channel [expr {$row_y($upper) - $row_pitch / 2.0}]
    via3 $x1 $y1
    via3 $x2 $y2
    vwire metal4 $x1 $y1 $channel
    hwire metal4 $channel $x1 $x2
    vwire metal4 $x2 $channel $y2
}
for {set r 0} {$r < $row_count - 1} {incr r} {
    link $r 0 0 0 [expr {$r == $row_count - 2 ? 4 : 2}]
}

# Switches
# Strips leave in metal2, the top upwards and OUT or DUMP downwards. The gates of each switch are
# joined by a metal1 bar on one row of pads, the top row for OUT and the bottom row for DUMP, and
# rise to metal4 lines that run to the drivers.
set dump_x [expr {$switch_x - 8.0}]
set vss_trunk_x [expr {$switch_x - 11.0}]
set out_x [expr {$switch_x - 5.0}]
set top_drop_x [expr {$switch_x - 2.0}]
proc gate_bar {name first last side} {
    lassign $::mos($name) cx cy w l nf
    set y [pad $name $side]
    rect metal1 [expr {[finger $name $first] - $l / 2.0 + 0.06}] [expr {$y - 0.105}] \
        [expr {[finger $name $last] + $l / 2.0 - 0.06}] [expr {$y + 0.105}]
    set x [finger $name $first]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via2 $x $y
    via3 $x $y
    return $y
}
proc switch_wires {name tops outs dumps out_gate dump_gate} {
    lassign $::mos($name) cx cy w l nf
    set top_y [expr {$cy + 1.6}]
    set bottom_y [expr {$cy - 1.6}]
    foreach k $tops {
        rect metal2 [expr {[strip $name $k] - 0.15}] $cy [expr {[strip $name $k] + 0.15}] $top_y
    }
    foreach k [concat $outs $dumps] {
        rect metal2 [expr {[strip $name $k] - 0.15}] $bottom_y [expr {[strip $name $k] + 0.15}] $cy
    }
    set ::switch_gate($name) {}
    if {[llength $out_gate]} {
        lappend ::switch_gate($name) [gate_bar $name {*}$out_gate 1]
    }
    if {[llength $dump_gate]} {
        lappend ::switch_gate($name) [gate_bar $name {*}$dump_gate -1]
    }
}
foreach bit $switch_bits {
    set f $switch_fingers($bit)
    set name switch$bit
    if {$f == 1} {
        set tops {1}
        set outs {0}
        set dumps {2}
        switch_wires $name $tops $outs $dumps {0 0} {1 1}
    } else {
        set tops {}
        set outs {}
        set dumps {}
        for {set k 0} {$k <= 2 * $f} {incr k} {
            if {$k % 2 == 0} {
                lappend tops $k
            } elseif {$k < $f} {
                lappend outs $k
            } else {
                lappend dumps $k
            }
        }
        switch_wires $name $tops $outs $dumps [list 0 [expr {$f - 1}]] [list $f [expr {2 * $f - 1}]]
    }
    set cy $switch_y($bit)
    set top_y [expr {$cy + 1.6}]
    set bottom_y [expr {$cy - 1.6}]
    set first_top [strip $name [lindex $tops 0]]
    hwire metal2 $top_y [expr {$switch_x - 1.0}] [strip $name [lindex $tops end]]
    via2 [expr {$switch_x - 1.0}] $top_y
    hwire metal2 $bottom_y $out_x [strip $name [lindex $outs end]]
    vwire metal2 $out_x $bottom_y [expr {$bottom_y - 1.0}]
    via2 $out_x [expr {$bottom_y - 1.0}]
    via3 $out_x [expr {$bottom_y - 1.0}]
    via4 $out_x [expr {$bottom_y - 1.0}]
    hwire metal2 $bottom_y [strip $name [lindex $dumps 0]] [strip $name [lindex $dumps end]]
    via2 [strip $name [lindex $dumps end]] $bottom_y
    hwire metal3 $bottom_y $dump_x [strip $name [lindex $dumps end]]
    via3 $dump_x $bottom_y
    via4 $dump_x $bottom_y
    set top_line($bit) $top_y
}

# Leg tops to their switches
# The rows of bits 6 to 1 cross the tail in metal4.
for {set r 0} {$r < $row_count} {incr r} {
    set b [expr {$block_count($r) - 1}]
    set j $block_nodes($r,$b)
    set y $node_y($r,$b,$j)
    if {$r < $row_count - 1} {
        set turn [expr {$row_end($r) + 2.0}]
        hwire metal3 $y $node_x($r,$b,$j) $turn
        via3 $turn $y
        hwire metal4 $y $turn [expr {$switch_x - 1.0}]
        via3 [expr {$switch_x - 1.0}] $y
    } else {
        hwire metal3 $y $node_x($r,$b,$j) [expr {$switch_x - 1.0}]
    }
}

# Array nets that leave the array
# The bit 8 top drops onto its switch line, and the bit 7 top crosses above the OUT and DUMP
# trunks and drops to its own line in metal4. The bit 7 series input comes down from the bit 6
# row, and the ladder input goes down to the tail in metal5.
set x [expr {$switch_x - 1.0}]
via4 $x $top_line(8)
via3 $x $top_line(8)
lappend track_x(top8) $x
via4 $top_drop_x $track_y(top7)
vwire metal4 $top_drop_x $track_y(top7) $top_line(7)
via3 $top_drop_x $top_line(7)
hwire metal3 $top_line(7) $top_drop_x [expr {$switch_x - 1.0}]
lappend track_x(top7) $top_drop_x
set x $node_x(0,0,2)
via4_block $x $track_y(rung6) 4 2
vband metal4 $x $track_y(rung6) $node_y(0,0,2) $stub_width
via3_block $x $node_y(0,0,2) 4 1
lappend track_x(rung6) $x
set rung8_x [expr {([strip tail1 0] + [strip tail2 0]) / 2.0}]
lappend track_x(rung8) $rung8_x
foreach net $track_nets {
    set xs [lsort -real $track_x($net)]
    hband metal5 $track_y($net) [lindex $xs 0] [lindex $xs end] $track_width($net)
}

# End switch, always on
set name switchend
rect metal2 [expr {[strip $name 1] - 0.15}] [expr {$switch_y(end) - 1.6}] [expr {[strip $name 1] + 0.15}] $switch_y(end)
rect metal2 [expr {[strip $name 0] - 0.15}] $switch_y(end) [expr {[strip $name 0] + 0.15}] [expr {$switch_y(end) + 1.6}]
hwire metal2 [expr {$switch_y(end) + 1.6}] [expr {$switch_x - 1.0}] [strip $name 0]
via2 [expr {$switch_x - 1.0}] [expr {$switch_y(end) + 1.6}]
set last [expr {$row_count - 1}]
set end_line [expr {$switch_y(end) + 1.6}]
via3 $node_x($last,0,0) $node_y($last,0,0)
vwire metal4 $node_x($last,0,0) $node_y($last,0,0) [expr {$end_line + 3.0}]
hwire metal4 [expr {$end_line + 3.0}] $node_x($last,0,0) $top_drop_x
vwire metal4 $top_drop_x [expr {$end_line + 3.0}] $end_line
via3 $top_drop_x $end_line
hwire metal3 $end_line $top_drop_x [expr {$switch_x - 1.0}]
hwire metal2 [expr {$switch_y(end) - 1.6}] [strip $name 1] [expr {[strip $name 1] + 1.0}]
via2 [expr {[strip $name 1] + 1.0}] [expr {$switch_y(end) - 1.6}]
hwire metal3 [expr {$switch_y(end) - 1.6}] $dump_x [expr {[strip $name 1] + 1.0}]
via3 $dump_x [expr {$switch_y(end) - 1.6}]
via4 $dump_x [expr {$switch_y(end) - 1.6}]
vwire metal5 $dump_x [expr {$switch_y(end) - 1.6}] [expr {$switch_y(8) - 1.6}]
vwire metal5 $out_x [expr {$switch_y(0) - 2.6}] [expr {$switch_y(8) - 2.6}]

# Drivers
set driver_vdd_x [expr {$driver_x + 3 * $driver_pitch + 1.0}]
foreach bit $switch_bits {
    set cy $switch_y($bit)
    set vdd_y [expr {$cy + 5.6}]
    set vss_y [expr {$cy - 5.8}]
    hwire metal3 $vdd_y [expr {$driver_x - 1.5}] $driver_vdd_x
    via3 $driver_vdd_x $vdd_y
    hwire metal3 $vss_y $vss_trunk_x [expr {$driver_x + 2 * $driver_pitch + 1.5}]
    set column 0
    foreach stage {invert drive_out drive_dump} {
        set x [expr {$driver_x + $column * $driver_pitch}]
        set p ${stage}${bit}_p
        set n ${stage}${bit}_n
        set drain [inverter_column $p $n $x $cy $vdd_y $vss_y]
        set gate_x($column) $x
        set drain_x($column) $drain
        incr column
    }

    # Inputs and the local complement
    set input_y [expr {$cy + 1.5}]
    set complement_y [expr {$cy - 1.5}]
    via2 $gate_x(0) $input_y
    via2 $gate_x(1) $input_y
    hwire metal3 $input_y $gate_x(0) $gate_x(1)
    set input_x($bit) $gate_x(0)
    set input_line($bit) $input_y
    via2 $drain_x(0) $complement_y
    via2 $gate_x(2) $complement_y
    hwire metal3 $complement_y $drain_x(0) $gate_x(2)

    # Switch gates
    lassign $switch_gate(switch$bit) out_y dump_y
    via2 $drain_x(1) $out_y
    via3 $drain_x(1) $out_y
    hwire metal4 $out_y [finger switch$bit 0] $drain_x(1)
    via2 $drain_x(2) $dump_y
    via3 $drain_x(2) $dump_y
    set dump_finger [expr {$switch_fingers($bit) == 1 ? 1 : $switch_fingers($bit)}]
    hwire metal4 $dump_y [finger switch$bit $dump_finger] $drain_x(2)

    # Switch well to the first PMOS source
    set tab [ring_tab switch$bit 1]
    rect via1 [expr {$tab - 0.1}] [expr {$cy - 0.1}] [expr {$tab + 0.1}] [expr {$cy + 0.1}]
    rect metal2 [expr {$tab - 0.15}] [expr {$cy - 0.15}] [expr {$driver_x - 1.2 + 0.15}] [expr {$cy + 0.15}]
}
vwire metal4 $driver_vdd_x [expr {$switch_y(end) + 5.6}] [expr {$top_row_y + 10.0}]
hwire metal4 [expr {$top_row_y + 10.0}] $vdd_x $driver_vdd_x

# Tail and leakage mirror
set tail_units {tail1 tail2}
set feet {tail1_foot tail2_foot}
set rung8_y [expr {$tail_y + 10.0}]
set nbias_x [expr {$tail_x - 5.0}]
set link_y [expr {$tail_y - 25.0}]
set sink_y [expr {$tail_y - 11.0}]
foreach unit $tail_units foot $feet {
    lassign $mos($unit) x
    lassign $mos($foot) x foot_y
    via2 [strip $unit 0] $rung8_y
    via2 [finger $unit 0] [pad $unit 1]
    via2 [finger $foot 0] [pad $foot -1]
    via2 [strip $unit 1] $link_y
    hwire metal3 $link_y [strip $unit 1] [expr {$x + 4.0}]
    vwire metal3 [expr {$x + 4.0}] $link_y $foot_y
    hwire metal3 $foot_y [strip $foot 0] [expr {$x + 4.0}]
    via2 [strip $foot 0] $foot_y
    via_block via2 metal2 metal3 [strip $foot 1] [expr {$foot_y - 2.0}] 1 5
    ring_strip_tie $foot
}
hwire metal3 $rung8_y [strip tail1 0] [strip tail2 0]
hwire metal3 [pad tail1 1] $nbias_x [finger tail2 0]
hwire metal3 [pad tail1_foot -1] $nbias_x [finger tail2_foot 0]
vwire metal3 $nbias_x [pad tail1_foot -1] [pad tail1 1]

# Feet to the VSS trunk
# The whole tail current returns here, and every ohm on the way lowers the full scale by about
# 0.02% through the foot sources. Metal4 and metal5 bands double the metal3 line, and each foot
# and the trunk take via blocks.
set feet_vss_y [expr {[lindex $mos(tail1_foot) 1] - 2.0}]
hband metal3 $feet_vss_y [strip tail1_foot 1] $vss_trunk_x 2.0
hband metal4 $feet_vss_y [strip tail1_foot 1] [expr {$vss_trunk_x - 1.5}] 2.0
rect metal5 [strip tail1_foot 1] [expr {$feet_vss_y - 2.0}] [expr {$vss_trunk_x + $stub_width / 2.0}] [expr {$feet_vss_y + 2.0}]
foreach x [list [strip tail1_foot 1] [strip tail2_foot 1] [expr {$vss_trunk_x - 1.5}]] {
    via3_block $x $feet_vss_y 8 3
    via4_block $x $feet_vss_y 8 3
}
rect metal5 [expr {$vss_trunk_x - 8.0}] $feet_vss_y [expr {$vss_trunk_x + $stub_width / 2.0}] $switch_y(4)

# Ladder input down to the tail in metal5
vband metal5 $rung8_x $rung8_y $track_y(rung8) $stub_width
via4_block $rung8_x $rung8_y 4 1
via3_block $rung8_x $rung8_y 4 1
via2 [strip tail2 0] $sink_y
hwire metal3 $sink_y [strip tail2 0] [strip leak_sink 0]
vwire metal3 [strip leak_sink 0] $sink_y [lindex $mos(leak_sink) 1]
via2 [strip leak_sink 0] [lindex $mos(leak_sink) 1]

# Replica and mirror
lassign $mos(leak) leak_cx leak_cy
lassign $mos(leak_diode) diode_cx diode_cy
lassign $mos(leak_sink) sink_cx sink_cy
set leak_y [expr {[pad leak_diode 1]}]
via2 [strip leak 0] $leak_cy
via2 [strip leak 1] $leak_cy
hwire metal3 $leak_cy [strip leak 0] [strip leak 1]
vwire metal3 [strip leak 0] $leak_y $leak_cy
hwire metal3 $leak_y [strip leak 0] [finger leak_diode 0]
via2 [finger leak_diode 0] $leak_y
via2 [strip leak_diode 0] $diode_cy
vwire metal3 [strip leak_diode 0] $diode_cy $leak_y
via2 [finger leak_sink 0] [pad leak_sink 1]
vwire metal3 [finger leak_sink 0] [pad leak_sink 1] $leak_y
via2 [strip leak_diode 1] $diode_cy
via2 [strip leak_sink 1] $sink_cy
vwire metal3 [strip leak_diode 1] $sink_cy $diode_cy
set mirror_vss_y [expr {($sink_cy + $diode_cy) / 2.0}]
hwire metal3 $mirror_vss_y [strip leak_diode 1] $vss_trunk_x
via3_block $vss_trunk_x $mirror_vss_y 4 1
via4_block $vss_trunk_x $mirror_vss_y 4 1
ring_strip_tie leak_diode
ring_strip_tie leak_sink

# Replica gate from the bit 6 row gate line
set gate_line [expr {$row_y(0) + $leg_finger_width / 2.0 + 0.22}]
hwire metal3 $gate_line $row_end(0) $leak_cx
via2 $leak_cx [pad leak 1]
vwire metal3 $leak_cx [pad leak 1] $gate_line

# Supply trunks
foreach bit $switch_bits {
    set vss_y [expr {$switch_y($bit) - 5.8}]
    via3 $vss_trunk_x $vss_y
    via4 $vss_trunk_x $vss_y
}
set end_gate_y [gate_bar switchend 0 0 1]
set x [finger switchend 0]
hwire metal3 $end_gate_y $vss_trunk_x $x
via3 $vss_trunk_x $end_gate_y
via4 $vss_trunk_x $end_gate_y
vband metal5 $vss_trunk_x $end_gate_y [expr {$switch_y(8) - 5.8}] $stub_width
vwire metal4 $vss_x [expr {$row_y([expr {$row_count - 1}]) - 5.3}] $end_gate_y
via4 $vss_x $end_gate_y
hwire metal5 $end_gate_y $vss_x $vss_trunk_x
set tab [ring_tab switchend 1]
set cy $switch_y(end)
rect via1 [expr {$tab - 0.1}] [expr {$cy - 0.1}] [expr {$tab + 0.1}] [expr {$cy + 0.1}]
rect metal2 [expr {$tab - 0.25}] [expr {$cy - 0.2}] [expr {$tab + 0.25}] [expr {$cy + 0.2}]
via2 $tab $cy
hwire metal3 $cy $tab $driver_vdd_x
via3 $driver_vdd_x $cy
vwire metal4 $driver_vdd_x $cy [expr {$switch_y(end) + 5.6}]

# PORTS
set ports [list OUT metal5 $out_x $switch_y(4) DUMP metal5 $dump_x $switch_y(4)]
foreach bit {8 7 6 5 4 3 2 1 0} {
    lappend ports D$bit metal3 [expr {($input_x($bit) + $driver_pitch / 2.0)}] $input_line($bit)
}
lappend ports NBIAS metal3 $nbias_x $tail_y VDD metal4 $vdd_x $row_y(1) VSS metal5 $vss_trunk_x $switch_y(4)
label_ports $ports

write_cell gr_dac
