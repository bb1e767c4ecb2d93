proc fmt {value} {
    return [format %.3f $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# WIRES AND VIAS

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

# Block of columns x rows cuts centred on x, y
# Magic fills a via area with 0.19 um cuts at 0.41 um pitch. The area is sized 0.19 um over the
# least that holds the cuts, so that the grid snap never drops a column. Blocks stay at three
# rows or fewer, because larger arrays need 0.29 um between cuts (V3.b1).
proc via_block {cut lower upper x y columns rows} {
    set halfwidth [expr {($columns * 0.41 - 0.02) / 2.0}]
    set halfheight [expr {($rows * 0.41 - 0.02) / 2.0}]
    rect $lower [expr {$x - $halfwidth - 0.1}] [expr {$y - $halfheight - 0.1}] \
        [expr {$x + $halfwidth + 0.1}] [expr {$y + $halfheight + 0.1}]
    rect $upper [expr {$x - $halfwidth - 0.15}] [expr {$y - $halfheight - 0.15}] \
        [expr {$x + $halfwidth + 0.15}] [expr {$y + $halfheight + 0.15}]
    rect $cut [expr {$x - $halfwidth}] [expr {$y - $halfheight}] [expr {$x + $halfwidth}] [expr {$y + $halfheight}]
}

proc via3_block {x y columns rows} { via_block via3 metal3 metal4 $x $y $columns $rows }
proc via4_block {x y columns rows} { via_block via4 metal4 metal5 $x $y $columns $rows }

# Wire of any width, horizontal or vertical
proc hband {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vband {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# PLACEMENT

# Centre a generated cell on cx, cy and return its box
proc place {name cx cy} {
    select cell $name
    set b [box values]
    set halfwidth [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set halfheight [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [fmt [expr {$cx - $halfwidth}]] [fmt [expr {$cy - $halfheight}]]
    select cell $name
    return [box values]
}

proc device {type name cx cy w l nf args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 {*}$args
    set ::mos($name) [list $cx $cy $w $l $nf]
    return [place $name $cx $cy]
}

# MOS GEOMETRY
# The generator centres the device on its cell, with a finger pitch of l + 0.38 um, gate pads
# 0.22 um beyond each end of the fingers and the ring centre 0.51 um beyond the end strips.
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

# Gate and both strips of finger j shorted in metal2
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

# RING TIES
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

# Both heads of a dummy Rs unit at x, on a row centred at cy, shorted to the ring in metal1
proc rppd_dummy {x cy} {
    rect metal1 [expr {$x - 0.9}] [expr {$cy + 3.9}] [expr {$x + 0.9}] [expr {$cy + 4.9}]
    rect metal1 [expr {$x - 0.9}] [expr {$cy - 4.9}] [expr {$x + 0.9}] [expr {$cy - 3.9}]
}

# MINIMUM-LENGTH LOGIC
# A logic device takes its source on the left strip and its drain on the right one, each through
# a via1 at the middle of the strip, with no strip vias from the generator.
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

# One inverter column, PMOS P over NMOS N at x: sources to the VDD and VSS lines, gate pads
# joined in metal2, drain strip at the returned x
proc inverter_column {p n x cy vdd_y vss_y} {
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
    return $drain
}

# PORTS AND OUTPUT
# Label each port (name, layer, x, y) on metal in the top cell, in the given order
proc label_ports {ports {half 0.2}} {
    set index 1
    foreach {name layer x y} $ports {
        box [fmt [expr {$x - $half}]] [fmt [expr {$y - $half}]] [fmt [expr {$x + $half}]] [fmt [expr {$y + $half}]]
        label $name c $layer
        port make $index
        incr index
    }
}

proc write_cell {name} {
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}
