load gr_dac -silent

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
set leak_replica {6 10}
set leak_mirror {1 4}
set invert_p {1 0.13}
set invert_n {0.5 0.13}
set drive_p {0.5 0.13}
set drive_n {2 0.13}

proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.3}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.25}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.25}] [expr {max($y1, $y2) + 0.25}]
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} { via via2 metal2 metal3 $x $y }
proc via3 {x y} { via via3 metal3 metal4 $x $y }
proc via4 {x y} { via via4 metal4 metal5 $x $y }

# Narrow via2 for strips and pads at a finger pitch under 2 um
proc via2_narrow {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# MOS GEOMETRY
# The generator centres the device on its cell, with a finger pitch of l + 0.38 um, gate pads
# 0.22 um beyond each end of the fingers and the ring centre 0.51 um beyond the end strips.
proc device {type name cx cy w l nf args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 {*}$args
    select cell $name
    set b [box values]
    set halfwidth [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set halfheight [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [fmt [expr {$cx - $halfwidth}]] [fmt [expr {$cy - $halfheight}]]
    set ::mos($name) [list $cx $cy $w $l $nf]
    return [expr {2.0 * $halfwidth}]
}

proc outline_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 1.94}]
}

proc strip {name k} {
    lassign $::mos($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc finger {name j} {
    lassign $::mos($name) cx cy w l nf
    return [expr {$cx + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

proc pad {name side} {
    lassign $::mos($name) cx cy w l nf
    return [expr {$cy + $side * ($w / 2.0 + 0.22)}]
}

# Gate, both diffusions and the well of an end finger go to the neighbouring strip
proc dummy {name j} {
    lassign $::mos($name) cx cy w l nf
    set reach [expr {$w / 2.0 - 0.03}]
    set padreach [expr {$w / 2.0 + 0.365}]
    set gate [finger $name $j]
    rect metal2 [expr {[strip $name $j] - 0.1}] [expr {$cy - $reach}] \
        [expr {[strip $name [expr {$j + 1}]] + 0.1}] [expr {$cy + $reach}]
    rect metal2 [expr {$gate - $l / 2.0 + 0.11}] [expr {$cy - $padreach}] \
        [expr {$gate + $l / 2.0 - 0.11}] [expr {$cy + $padreach}]
}

# PLACEMENT

# Ladder rows
# Each row is a chain of devices in series from left to right, broken where a block ends. A
# device has a dummy finger at each end. Its odd strips face the node on its left and its even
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

proc reversed {devices} {
    return [lreverse $devices]
}

set row_left 30.0
set row_pitch 15.0
set device_gap 1.0
set top_row_y 200.0

set rows {}
lappend rows [list [reversed [leg upper 7]] [reversed [leg upper 8]]]
lappend rows [list [leg lower 7] [leg lower 8]]
lappend rows [list [concat [leg series 7] [leg series 8]]]
foreach bit {6 5 4 3 2 1} {
    lappend rows [list [concat [leg series $bit] [reversed [leg lower $bit]] [reversed [leg upper $bit]]]]
}
lappend rows [list [concat [leg upper end] [leg lower end] [reversed [leg lower 0]] [reversed [leg upper 0]]]]

set row_count [llength $rows]
set row_right 0.0
for {set r 0} {$r < $row_count} {incr r} {
    set cy [expr {$top_row_y - $r * $row_pitch}]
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
set switch_x [expr {$row_right + 14.0}]
set switch_band {8 0 7 1 6 3 5 4 4 5 3 6 2 7 1 8 0 9}
foreach {bit r} $switch_band {
    set nf [expr {2 * $switch_fingers($bit)}]
    set width [outline_width $switch_length($bit) $nf]
    set switch_y($bit) [expr {$row_y($r) + 0.4}]
    device sg13_lv_pmos switch$bit [expr {$switch_x + $width / 2.0}] $switch_y($bit) \
        $switch_finger_width $switch_length($bit) $nf
}
set end_y [expr {$row_y([expr {$row_count - 1}]) - $row_pitch}]
set width [outline_width $switch_length(end) 1]
set switch_y(end) [expr {$end_y + 0.4}]
device sg13_lv_pmos switchend [expr {$switch_x + $width / 2.0}] $switch_y(end) \
    $switch_finger_width $switch_length(end) 1

# Drivers, an inverter and two final stages a bit in columns of PMOS over NMOS
set driver_x [expr {$switch_x + [outline_width 1 32] + 12.0}]
set driver_pitch 5.0
set logic_vias {viasrc 0 viadrn 0 viagate 0}
foreach {bit r} $switch_band {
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
set tail_y [expr {$row_y(5) - 4.0}]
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

# Ladder
# Node j of a block runs on a metal3 line 2 um above the row centre when j is even and 2 um
# below it when j is odd, so neighbouring devices meet on one straight line. Gates take a via2
# on each top pad and a metal3 line along the row.
set vdd_x [expr {$row_left - 4.0}]
set vss_x [expr {$row_left - 7.0}]
for {set r 0} {$r < $row_count} {incr r} {
    set cy $row_y($r)
    set gate_y [expr {$cy + $leg_finger_width / 2.0 + 0.22}]
    hwire metal3 $gate_y $vdd_x $row_end($r)
    via3 $vdd_x $gate_y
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
vwire metal4 $vdd_x $row_y([expr {$row_count - 1}]) $row_y(0)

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
link 0 0 0 0 0
link 0 1 0 1 0
link 1 0 3 0 3
link 1 1 4 0 7
for {set r 2} {$r < $row_count - 1} {incr r} {
    link $r 0 0 0 [expr {$r == $row_count - 2 ? 4 : 2}]
}

puts "LADDER [fmt $row_left] .. [fmt $row_right], rows $row_count"

select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [drc listall count total]"
foreach {why boxes} [drc listall why] { puts "WHY $why [llength $boxes] [lindex $boxes 0]" }
select top cell
writeall force
gds write gr_dac.gds
quit -noprompt
