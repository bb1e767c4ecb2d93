load gr_preamp -silent
source [file join [file dirname [info script]] geometry.tcl]

# Metal1 from end strip k to the ring on the side it faces
proc ringtie {name outline k} {
    lassign $::mos($name) cx cy w l nf
    set reach [expr {min($w / 2.0 - 0.1, 1.0)}]
    if {$k == 0} {
        rect metal1 [expr {[lindex $outline 0] + 0.38}] [expr {$cy - $reach}] \
            [expr {[strip $name 0] + 0.15}] [expr {$cy + $reach}]
    } else {
        rect metal1 [expr {[strip $name $nf] - 0.15}] [expr {$cy - $reach}] \
            [expr {[lindex $outline 2] - 0.38}] [expr {$cy + $reach}]
    }
}

# PLACEMENT

# Loads, one row of ten 52 um segments: dummy A B B A A B B A dummy
# A is xrloadn and B is xrloadp, four segments each in series, with both centroids on the row
# centre. netgen merges the series segments back into one 208 um device.
set segment_length 52
set resistor_x 25.0
set resistor_y 30.0
box 0 0 0 0
magic::gencell sg13g2::rhigh rl w 4 l $segment_length nx 10 bar 0 res_diff_spacing 0.65 end_spacing 0.65
place rl $resistor_x $resistor_y

# Input pair, cross-quad
# a is xminp and b is xminn, each in two halves of four fingers placed crosswise, with a dummy
# finger at each end of every half. Wells and rings sit on TAIL.
set pair_x 68.0
set pair_left [expr {$pair_x - 6.61}]
set pair_right [expr {$pair_x + 6.61}]
set pair_top [expr {$resistor_y + 7.55}]
set pair_bottom [expr {$resistor_y - 7.55}]
foreach {half x y} [list a1 $pair_left $pair_top b1 $pair_right $pair_top \
                         b2 $pair_left $pair_bottom a2 $pair_right $pair_bottom] {
    set outline($half) [device sg13_lv_pmos $half $x $y 10 1 6]
}

# Tail, one PBIAS unit
set tail_x 91.0
set outline(tail) [device sg13_lv_pmos tail $tail_x $resistor_y 20 1 1]

# WIRING

# Metal4 trunks
set outp_x 51.5
set outn_x 53.5
set inn_x 82.5
set inp_x 84.5
set tail_trunk_x 86.5

# Pair
# a takes its gates on the top pads (INP) and b on the bottom pads (INN), so both gate lines can
# run the full row without meeting.
foreach half {a1 b1 b2 a2} {
    dummy $half 0
    dummy $half 5
    ringtie $half $outline($half) 0
    ringtie $half $outline($half) 6
}
foreach {row y} [list top $pair_top bottom $pair_bottom] {
    if {$row eq "top"} {
        set a a1
        set b b1
    } else {
        set a a2
        set b b2
    }
    set tail_y [expr {$y + 3.0}]
    set outn_y [expr {$y + 1.0}]
    set outp_y [expr {$y - 1.0}]
    set inp_y [pad $a 1]
    set inn_y [pad $b -1]
    set row_start [expr {min([strip $a 1], [strip $b 1])}]
    set gate_start [expr {min([finger $a 1], [finger $b 1])}]
    hwire metal3 $tail_y $row_start $tail_trunk_x
    hwire metal3 $outn_y $outn_x [strip $a 4]
    hwire metal3 $outp_y $outp_x [strip $b 4]
    hwire metal3 $inp_y $gate_start $inp_x
    hwire metal3 $inn_y $gate_start $inn_x
    foreach k {1 3 5} {
        via2 [strip $a $k] $tail_y
        via2 [strip $b $k] $tail_y
    }
    foreach k {2 4} {
        via2 [strip $a $k] $outn_y
        via2 [strip $b $k] $outp_y
    }
    foreach j {1 2 3 4} {
        via2 [finger $a $j] $inp_y
        via2 [finger $b $j] $inn_y
    }
    via3 $tail_trunk_x $tail_y
    via3 $outn_x $outn_y
    via3 $outp_x $outp_y
    via3 $inp_x $inp_y
    via3 $inn_x $inn_y
}
vwire metal4 $inp_x [pad a2 1] [pad a1 1]
vwire metal4 $inn_x [pad b2 -1] [pad b1 -1]

# Tail
# Strip 0 is the VDD source and strip 1 the drain on TAIL. Only the source side is tied to the
# ring, which is VDD.
ringtie tail $outline(tail) 0
set tail_drain_y [expr {$resistor_y - 2.0}]
set vdd_y [expr {$resistor_y + 2.0}]
set pbias_y [pad tail 1]
hwire metal3 $tail_drain_y $tail_trunk_x [strip tail 1]
via2 [strip tail 1] $tail_drain_y
via3 $tail_trunk_x $tail_drain_y
vwire metal4 $tail_trunk_x [expr {$pair_bottom + 3.0}] [expr {$pair_top + 3.0}]
set vdd_x [expr {[lindex $outline(tail) 2] + 1.5}]
hwire metal3 $vdd_y [strip tail 0] $vdd_x
via2 [strip tail 0] $vdd_y
set pbias_x [expr {[lindex $outline(tail) 2] + 1.5}]
hwire metal3 $pbias_y [finger tail 0] $pbias_x
via2 [finger tail 0] $pbias_y

# Loads
# Segment k has its heads 26.24 um above and below the row centre, at a pitch of 4.48 um.
# Neighbouring heads of one load are joined in metal2 on the heads, the others in metal3 just
# outside the ring.
set head_y [expr {$segment_length / 2.0 + 0.24}]
for {set k 0} {$k < 10} {incr k} {
    set head_x($k) [expr {$resistor_x + ($k - 4.5) * 4.48}]
}
set top [expr {$resistor_y + $head_y}]
set bottom [expr {$resistor_y - $head_y}]

proc head_strap {y first second} {
    rect metal2 $::head_x($first) [expr {$y - 0.185}] $::head_x($second) [expr {$y + 0.185}]
}

proc head_link {y line_y first second} {
    foreach k [list $first $second] {
        via2 $::head_x($k) $y
        vwire metal3 $::head_x($k) $y $line_y
    }
    hwire metal3 $line_y $::head_x($first) $::head_x($second)
}

# Head to ring in metal1, for the dummies and the VSS ends
proc ring_head {k side} {
    set y [expr {$::resistor_y + $side * $::head_y}]
    set near [expr {$y - $side * 0.075}]
    set far [expr {$y + $side * 0.98}]
    rect metal1 [expr {$::head_x($k) - 0.9}] [expr {min($near, $far)}] \
        [expr {$::head_x($k) + 0.9}] [expr {max($near, $far)}]
}

foreach k {0 9} {
    ring_head $k 1
    ring_head $k -1
}
ring_head 7 1
ring_head 8 1

head_strap $bottom 2 3
head_strap $bottom 6 7
head_strap $top 4 5
head_strap $top 7 8
head_link $bottom [expr {$bottom - 1.5}] 1 4
head_link $bottom [expr {$bottom - 1.5}] 5 8
head_link $top [expr {$top + 1.5}] 3 6

# Load tops to the pair drains
set outp_line [expr {$top + 2.5}]
set outn_line [expr {$top + 3.5}]
foreach {k line_y trunk_x} [list 2 $outp_line $outp_x 1 $outn_line $outn_x] {
    via2 $head_x($k) $top
    vwire metal3 $head_x($k) $top $line_y
    via3 $head_x($k) $line_y
    hwire metal4 $line_y $head_x($k) $trunk_x
    via3 $trunk_x $line_y
}
vwire metal4 $outp_x [expr {$pair_bottom - 1.0}] $outp_line
vwire metal4 $outn_x [expr {$pair_bottom + 1.0}] $outn_line
set vss_y [expr {$top + 2.5}]
via2 $head_x(8) $top
vwire metal3 $head_x(8) $top $vss_y

# PORTS
label_ports [list \
        INP metal4 $inp_x $resistor_y \
        INN metal4 $inn_x $resistor_y \
        OUTP metal4 $outp_x $resistor_y \
        OUTN metal4 $outn_x $resistor_y \
        PBIAS metal3 $pbias_x $pbias_y \
        VDD metal3 $vdd_x $vdd_y \
        VSS metal3 $head_x(8) $vss_y]

# Inner net read by the noise bench
box [fmt [expr {$tail_trunk_x - 0.2}]] [fmt [expr {$resistor_y - 0.2}]] \
    [fmt [expr {$tail_trunk_x + 0.2}]] [fmt [expr {$resistor_y + 0.2}]]
label TAIL c metal4

write_cell gr_preamp
