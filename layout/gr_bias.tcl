load gr_bias -silent
source [file join [file dirname [info script]] geometry.tcl]

# CHANNEL
# Every net that leaves a device has a metal5 track of its own in a channel between two rows of
# devices, and each terminal rises to its track in metal4 at an x of its own. The PMOS row and
# the OTA's NMOS mirrors sit above the channel, the other NMOS and the resistors below it.
set track_nets {VDD SENSE SENSE_GATE VREF TAIL LEFT RIGHT FOLD PBIAS CASCODE KICK STACK KICK_MID
    SOURCE REPLICA_GATE REPLICA_GATE_TAP VB NBIAS DIODE_FOOT SENSE_FOOT DRAIN SINK_MID VSS}
array set track_width {VDD 2.0 VSS 2.0 SOURCE 1.2 REPLICA_GATE 1.2}
set track_y0 0.0
set channel_height -0.6
foreach net $track_nets {
    if {![info exists track_width($net)]} {
        set track_width($net) 0.8
    }
    set channel_height [expr {$channel_height + $track_width($net) + 0.6}]
}
set channel_top [expr {$track_y0 + $channel_height}]
set row_gap 3.0
set top_edge [expr {$channel_top + $row_gap}]
set bottom_edge [expr {$track_y0 - $row_gap}]

# Terminal at x, y on metal3 (or metal5), risen to its track later
set terminals {}
proc term {net x y {cuts 1} {layer metal3}} {
    if {$layer eq "metal3"} {
        if {$cuts == 1} {
            via3 $x $y
        } else {
            via3_block $x $y $cuts 1
        }
    } elseif {$cuts == 1} {
        via4 $x $y
    } else {
        via4_block $x $y $cuts 1
    }
    lappend ::terminals [list $net $x $y $cuts]
}

# PLACEMENT HELPERS
# Generate a cell, then put its outline against the channel: row 1 above it, row -1 below
proc put_cell {name x row} {
    select cell $name
    set b [box values]
    set width [expr {[lindex $b 2] - [lindex $b 0]}]
    set height [expr {[lindex $b 3] - [lindex $b 1]}]
    set cx [expr {$x + $width / 2.0}]
    if {$row > 0} {
        set cy [expr {$::top_edge + $height / 2.0}]
    } else {
        set cy [expr {$::bottom_edge - $height / 2.0}]
    }
    place $name $cx $cy
    return [list $cx $cy $width $height]
}

proc mos {type name x row w l nf args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 {*}$args
    lassign [put_cell $name $x $row] cx cy width height
    set ::mos($name) [list $cx $cy $w $l $nf]
    set ::row($name) $row
    return [expr {$x + $width}]
}


# Heads sit 3.975 um above and below the centre of an array at a pitch of 2.48 um
set head_dy 3.975
set head_pitch 2.48
proc head_x {cx nx k} {
    return [expr {$cx + ($k - ($nx - 1) / 2.0) * $::head_pitch}]
}

# DEVICE WIRING HELPERS
# Side of a device that faces the channel
proc facing {name} {
    return [expr {-$::row($name)}]
}

proc strip_term {name k net {cuts 1} {dx 0.0}} {
    lassign $::mos($name) cx cy
    set x [expr {[strip $name $k] + $dx}]
    via2 $x $cy
    term $net $x $cy $cuts
}

proc strip_term_at {name k net dy} {
    lassign $::mos($name) cx cy
    set x [strip $name $k]
    via2 $x [expr {$cy + $dy}]
    term $net $x [expr {$cy + $dy}]
}

# Strips of one net joined on a metal3 line dy off the centre, risen at strip pick
proc strip_line {name strips net dy pick {cuts 1}} {
    lassign $::mos($name) cx cy
    set y [expr {$cy + $dy}]
    set xs {}
    foreach k $strips {
        via2 [strip $name $k] $y
        lappend xs [strip $name $k]
    }
    set xs [lsort -real $xs]
    hwire metal3 $y [lindex $xs 0] [lindex $xs end]
    term $net [strip $name $pick] $y $cuts
}

# Gate pads on one side joined in metal3, risen at x
# The via2 sits 0.2 um out from the pad centre, clear of the strips' metal2.
proc gate_line {name fingers net side x} {
    set y [expr {[pad $name $side] + $side * 0.2}]
    set xs [list $x]
    foreach j $fingers {
        via2 [finger $name $j] $y
        lappend xs [finger $name $j]
    }
    set xs [lsort -real $xs]
    hwire metal3 $y [lindex $xs 0] [lindex $xs end]
    term $net $x $y
}

# Metal1 from an end strip to the ring, side -1 left and 1 right
proc ringtie {name side} {
    lassign $::mos($name) cx cy w l nf
    set reach [expr {min($w / 2.0 - 0.1, 1.0)}]
    set ring [expr {$cx + $side * ($nf * ($l + 0.38) / 2.0 + 0.59)}]
    set k [expr {$side > 0 ? $nf : 0}]
    set edge [expr {[strip $name $k] - $side * 0.15}]
    rect metal1 [expr {min($edge, $ring)}] [expr {$cy - $reach}] [expr {max($edge, $ring)}] [expr {$cy + $reach}]
}

# Tab from the ring on the channel side, risen at x
proc ringtap {name x net} {
    lassign $::mos($name) cx cy w l nf
    set side [facing $name]
    set ring [expr {$cy + $side * ($w / 2.0 + 0.55)}]
    set y [expr {$cy + $side * ($w / 2.0 + 1.5)}]
    rect metal1 [expr {$x - 0.2}] [expr {min($ring, $y - $side * 0.2)}] [expr {$x + 0.2}] [expr {max($ring, $y - $side * 0.2)}]
    via via1 metal1 metal2 $x $y
    via2 $x $y
    term $net $x $y
}

# Single-finger lv PMOS with its source on strip 0, tied to the ring and the well. The fingers
# of l = 1 um leave no room for a gate riser between the strip risers, so the gate line runs out
# past the drain strip.
proc pmos_unit {name drain gate} {
    lassign $::mos($name) cx cy w l nf
    ringtie $name -1
    strip_term $name 0 VDD
    strip_term $name 1 $drain
    set x [expr {[strip $name 1] + 1.4}]
    gate_line $name {0} $gate [facing $name] $x
}

# Single-finger lv NMOS, drain on strip 0, source on strip 1, gate risen over the finger
proc nmos_unit {name drain source gate} {
    strip_term $name 0 $drain
    strip_term $name 1 $source
    gate_line $name {0} $gate [facing $name] [finger $name 0]
    if {$source eq "VSS"} {
        ringtie $name 1
    }
}

# Two fingers in series on one diffusion, strips 0, 1 and 2, source of the pair on strip 2
proc nmos_stack {name top middle bottom gates} {
    strip_term $name 0 $top
    if {$middle eq ""} {
        lassign $::mos($name) cx cy
        via2 [strip $name 1] $cy
    } else {
        strip_term $name 1 $middle
    }
    strip_term $name 2 $bottom
    lassign $gates upper lower
    if {$upper eq $lower} {
        gate_line $name {0 1} $upper [facing $name] [finger $name 0]
    } else {
        gate_line $name {0} $upper [facing $name] [finger $name 0]
        gate_line $name {1} $lower [facing $name] [finger $name 1]
    }
    ringtie $name 1
}

set gap 4.0

# NMOS AND RESISTOR ROW
# The replica string is the front end's Rs unit 40 times, in one array with a dummy at each end,
# from the same generator call, so the converter's gain stays a ratio of like units. xrrep and
# the gate resistors are the same unit in an array of their own. The NBIAS diode xmdio over
# xmdio_foot is drawn as the unit of its copies in the DAC tail: one 4 um finger each, upright,
# the foot 8 um wide.
set x 4.0
box 0 0 0 0
magic::gencell sg13g2::rppd replica w 2 l 7.47 nx 5 bar 0 res_diff_spacing 0.65 end_spacing 0.65
lassign [put_cell replica $x -1] replica_x replica_y width height
set x [expr {$x + $width + $gap}]
set x [expr {[mos sg13_lv_nmos xmdio $x -1 72 4 1] + $gap}]
set x [expr {[mos sg13_lv_nmos xmdio_foot $x -1 8 4 1] + $gap}]
box 0 0 0 0
magic::gencell sg13g2::rppd string w 2 l 7.47 nx 42 bar 0 res_diff_spacing 0.65 end_spacing 0.65
lassign [put_cell string $x -1] string_x string_y width height
set x [expr {$x + $width + $gap}]
set x [expr {[mos sg13_lv_nmos xmsen $x -1 64 4 1] + $gap}]
set x [expr {[mos sg13_lv_nmos xmsen_foot $x -1 8 4 1] + $gap}]
set x [expr {[mos sg13_lv_nmos xmsnk $x -1 32 4 1] + $gap}]
set x [expr {[mos sg13_lv_nmos sink_feet $x -1 8 4 2] + $gap}]
set x [expr {[mos sg13_lv_nmos xmcas $x -1 8 4 1] + $gap}]
set x [expr {[mos sg13_lv_nmos cascode_diodes $x -1 1.2 4 2] + $gap}]
set x [expr {[mos sg13_lv_nmos xmkic $x -1 0.5 4 1] + $gap}]
set x [expr {[mos sg13_lv_nmos xmkic_foot $x -1 0.5 4 1] + $gap}]
set nmos_end $x

# PMOS ROW
# OTA input pair as A A B B B B A A (A xmia, B xmib), four 2.5 um fingers each, in a well of
# its own on TAIL, so that its dummies sit on TAIL and not on LEFT or RIGHT. The mirror xmpa,
# xmpb is B A A B (A xmpa), with its dummies on PBIAS and a single FOLD strip. The NMOS mirrors
# are fa la | lb fb, two mirror-image halves with a shared source each, so each matched pair is
# symmetric about their centre. The VB replica xmrep is drawn as one device of the front end's
# pair: two halves of eight 10 um fingers, a dummy at each end of a half.
# The OTA and its NMOS mirrors sit side by side over the SENSE end of the string. Wired across
# the block, LEFT, RIGHT and FOLD carried 120 fF and took 8 deg of phase margin from the
# reference loop at slow.
set x 4.0
set x [expr {[mos sg13_lv_pmos xmrep_a $x 1 10 2 10] + 2.0}]
set x [expr {[mos sg13_lv_pmos xmrep_b $x 1 10 2 10] + $gap}]
set x [expr {[mos sg13_lv_pmos xmcsr $x 1 2 1 1] + 1.4 + 2.5}]

# Start-up pull-up, two minimum fingers in series in the well of xmcsr
# With the generator's strip vias or its ring, a 0.15 um finger breaks M1.b and pSD.i, so the
# pull-up is drawn without either, and its strips are tapped below the fingers.
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos pullup w 0.15 l 10 nf 2 guard 0 viasrc 0 viadrn 0 botc 0
lassign [put_cell pullup $x 1] cx cy width height
set pullup_cy [expr {$cy + 2.5}]
place pullup $cx $pullup_cy
set mos(pullup) [list $cx $pullup_cy 0.15 10 2]
set row(pullup) 1
set x [expr {$x + $width + 3.0 + $gap}]
set sense_end [head_x $string_x 42 40]
set pair_offset [expr {2 * ([outline_width 1 1] + $gap + 1.4) + 2 * [outline_width 4 2] + 2.0 + $gap + [outline_width 2 10] / 2.0}]
set x [expr {max($x, $sense_end - $pair_offset)}]
set x [expr {[mos sg13_lv_pmos xmsrc $x 1 20 1 1] + $gap + 1.4}]
set x [expr {[mos sg13_lv_pmos xmref $x 1 20 1 1] + $gap + 1.4}]
set x [expr {[mos sg13_lv_nmos mirror_left $x 1 1 4 2] + 2.0}]
set x [expr {[mos sg13_lv_nmos mirror_right $x 1 1 4 2] + $gap}]
set x [expr {[mos sg13_lv_pmos pair $x 1 2.5 2 10] + $gap}]
set x [expr {[mos sg13_lv_pmos mirror_p $x 1 1 2 6] + $gap}]
set x [expr {[mos sg13_lv_pmos xmot $x 1 2 1 1] + $gap + 1.4}]
set pmos_end $x

# Capacitors right of both rows, the compensation MIM above the channel and the decoupling
# MIMs below it
set cap_x [expr {max($pmos_end, $nmos_end) + 8.0}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xccmp w 30 l 25 nx 2 ny 2
lassign [put_cell xccmp $cap_x 1] ccmp_x ccmp_y ccmp_width ccmp_height
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xcvb w 30 l 30
lassign [put_cell xcvb $cap_x -1] cvb_x cvb_y cvb_width cvb_height
box 0 0 0 0
magic::gencell sg13g2::cap_cmim xcnb w 30 l 30
lassign [put_cell xcnb [expr {$cap_x + $cvb_width + 8.0}] -1] cnb_x cnb_y cnb_width cnb_height

# PMOS WIRING

pmos_unit xmot TAIL PBIAS
pmos_unit xmref SENSE PBIAS
pmos_unit xmsrc NBIAS PBIAS
pmos_unit xmcsr CASCODE PBIAS

# Pair: strips TAIL LEFT TAIL RIGHT TAIL RIGHT TAIL LEFT TAIL between the dummies, VREF on the
# far pads, SENSE on the near ones
dummy pair 0
dummy pair 9
ringtie pair -1
ringtie pair 1
strip_line pair {1 3 5 7 9} TAIL 0.55 1
foreach k {2 8} {
    strip_term_at pair $k LEFT -0.55
}
foreach k {4 6} {
    strip_term_at pair $k RIGHT -0.55
}
gate_line pair {1 2 7 8} VREF 1 [finger pair 1]
gate_line pair {3 4 5 6} SENSE_GATE -1 [finger pair 4]

# Mirror: strips PBIAS VDD FOLD VDD PBIAS between the dummies, gates FOLD
dummy mirror_p 0
dummy mirror_p 5
strip_term mirror_p 1 PBIAS
strip_term mirror_p 2 VDD
strip_term mirror_p 3 FOLD
strip_term mirror_p 4 VDD
strip_term mirror_p 5 PBIAS
gate_line mirror_p {1 2 3 4} FOLD -1 [finger mirror_p 2]
ringtap mirror_p [finger mirror_p 4] VDD

# Replica halves: sources on odd strips, drains on even strips, gates on the near pads
foreach half {xmrep_a xmrep_b} {
    dummy $half 0
    dummy $half 9
    ringtie $half -1
    ringtie $half 1
    strip_line $half {1 3 5 7 9} SOURCE 2.0 1 3
    strip_line $half {2 4 6 8} VB -2.0 6
    gate_line $half {1 2 3 4 5 6 7 8} REPLICA_GATE_TAP -1 [finger $half 5]
}

# Pull-up: strips VDD PULL KICK, gates VSS
# Each strip leaves downwards in metal1 to a via1 below the fingers, and the gate pads join
# above them.
lassign $mos(pullup) pullup_x pullup_y
set tap_y [expr {$pullup_y - 1.0}]
foreach k {0 1 2} {
    set x [strip pullup $k]
    rect metal1 [expr {$x - 0.08}] $tap_y [expr {$x + 0.08}] $pullup_y
    rect metal1 [expr {$x - 0.2}] [expr {$tap_y - 0.45}] [expr {$x + 0.2}] [expr {$tap_y + 0.05}]
}
foreach k {0 2} net {VDD KICK} {
    set x [strip pullup $k]
    via via1 metal1 metal2 $x [expr {$tap_y - 0.2}]
    via2 $x [expr {$tap_y - 0.2}]
    term $net $x [expr {$tap_y - 0.2}]
}
set pullup_gate_y [expr {[pad pullup 1] + 0.2}]
set pullup_riser [expr {[strip pullup 2] + 3.0}]
foreach j {0 1} {
    via2 [finger pullup $j] $pullup_gate_y
}
hwire metal3 $pullup_gate_y [finger pullup 0] $pullup_riser
term VSS $pullup_riser $pullup_gate_y
lassign $mos(xmcsr) csr_x csr_y

# Well tap right of the pull-up, whose far end lies beyond the reach of the ring of xmcsr (LU.a)
set well_tap_x [expr {[strip pullup 2] + 1.4}]
set well_tap_y [expr {$tap_y - 0.2}]
rect nsubdiff [expr {$well_tap_x - 0.4}] [expr {$well_tap_y - 0.7}] [expr {$well_tap_x + 0.4}] [expr {$well_tap_y + 0.7}]
rect nsubdiffcont [expr {$well_tap_x - 0.15}] [expr {$well_tap_y - 0.55}] [expr {$well_tap_x + 0.15}] [expr {$well_tap_y - 0.05}]
rect metal1 [expr {$well_tap_x - 0.25}] [expr {$well_tap_y - 0.65}] [expr {$well_tap_x + 0.25}] [expr {$well_tap_y + 0.65}]
via via1 metal1 metal2 $well_tap_x [expr {$well_tap_y + 0.35}]
via2 $well_tap_x [expr {$well_tap_y + 0.35}]
term VDD $well_tap_x [expr {$well_tap_y + 0.35}]
rect nwell [expr {$csr_x + 1.0}] [expr {$pullup_y - 2.2}] [expr {$well_tap_x + 1.0}] [expr {$pullup_y + 1.2}]

# NMOS WIRING

# Mirror halves: FOLD VSS LEFT and RIGHT VSS PBIAS
strip_term mirror_left 0 FOLD
strip_term mirror_left 1 VSS
strip_term mirror_left 2 LEFT
gate_line mirror_left {0 1} LEFT [facing mirror_left] [finger mirror_left 0]
strip_term mirror_right 0 RIGHT
strip_term mirror_right 1 VSS
strip_term mirror_right 2 PBIAS
gate_line mirror_right {0 1} RIGHT [facing mirror_right] [finger mirror_right 1]

nmos_unit xmdio NBIAS DIODE_FOOT NBIAS
strip_term xmdio_foot 0 DIODE_FOOT
gate_line xmdio_foot {0} NBIAS 1 [finger xmdio_foot 0]
ringtie xmdio_foot 1
nmos_unit xmsen KICK SENSE_FOOT NBIAS
nmos_unit xmsen_foot SENSE_FOOT VSS NBIAS
nmos_unit xmsnk DRAIN SINK_MID NBIAS
nmos_stack sink_feet SINK_MID "" VSS {NBIAS NBIAS}
nmos_unit xmcas REPLICA_GATE DRAIN CASCODE
nmos_stack cascode_diodes CASCODE STACK VSS {CASCODE STACK}

# Kicker, 0.5 um fingers
# A via2 on a 0.5 um strip comes within M2.b of the gate pads, so each strip is tapped 0.3 um
# outside it.
foreach {name drain source} {xmkic PBIAS KICK_MID xmkic_foot KICK_MID VSS} {
    strip_term $name 0 $drain 1 -0.3
    strip_term $name 1 $source 1 0.3
    gate_line $name {0} KICK 1 [finger $name 0]
}
ringtie xmkic_foot 1

# RESISTORS

# Metal2 plate over heads k1 to k2 on one side, reaching 2.17 um outwards as the front end's
# tap plates do
proc head_plate {cx cy nx k1 k2 side} {
    set y [expr {$cy + $side * $::head_dy}]
    set outer [expr {$y + $side * 2.17}]
    set inner [expr {$y - $side * 0.2}]
    rect metal2 [expr {[head_x $cx $nx $k1] - 0.93}] [expr {min($inner, $outer)}] \
        [expr {[head_x $cx $nx $k2] + 0.93}] [expr {max($inner, $outer)}]
}

# Four columns of five via2 cuts into a metal3 plate over head k, as on the front end's taps
proc head_landing {cx cy nx k side} {
    set x [head_x $cx $nx $k]
    set y [expr {$cy + $side * $::head_dy}]
    set outer [expr {$y + $side * 2.17}]
    rect metal3 [expr {$x - 0.93}] [expr {min($y, $outer) - 0.25}] [expr {$x + 0.93}] [expr {max($y, $outer) + 0.25}]
    foreach dx {-0.63 -0.21 0.21 0.63} {
        foreach step {0 1 2 3 4} {
            via2 [expr {$x + $dx}] [expr {$y + $side * 0.49 * $step}]
        }
    }
    return [expr {$y + $side * 0.98}]
}

# Dummy heads shorted to the ring
proc dummy_heads {cx cy nx k} {
    rppd_dummy [head_x $cx $nx $k] $cy
}

# Replica string
# Unit k of xrr1 to xrr40 is column 41 - k, so the string ends at VSS next to the NBIAS diode.
# Neighbours join on the far side after an odd unit and on the near side after an even one, so
# SENSE at the top of xrr1 and VSS at the top of xrr40 both face the channel. Each join is a
# metal2 plate across both heads, about 0.03 ohm beyond them.
set string_nx 42
dummy_heads $string_x $string_y $string_nx 0
dummy_heads $string_x $string_y $string_nx 41
for {set k 1} {$k < 40} {incr k} {
    head_plate $string_x $string_y $string_nx [expr {40 - $k}] [expr {41 - $k}] [expr {$k % 2 == 1 ? -1 : 1}]
}

# SENSE landing
# xmref feeds the head on one riser and the OTA reads it on another, so the loop forces VREF at
# the head and the feed's wire is outside the loop.
head_plate $string_x $string_y $string_nx 40 40 1
set y [head_landing $string_x $string_y $string_nx 40 1]
set sense_x [head_x $string_x $string_nx 40]
set sense_y $y
term SENSE [expr {$sense_x - 0.45}] $y
term SENSE_GATE [expr {$sense_x + 0.45}] $y

# VSS landing
# The VSS port is labelled on the plate over the head of xrr40, so the string has no wire of its
# own below that head. The plate also reaches over the dummy head, which ties the ring.
head_plate $string_x $string_y $string_nx 0 1 1
set y [head_landing $string_x $string_y $string_nx 1 1]
set vss_x [head_x $string_x $string_nx 1]
set vss_y $y
term VSS $vss_x $y 3

# NBIAS diode return
# The DAC tail copies NBIAS against its own feet, which sit 2.6 ohm above its VSS port, so the
# diode's foot must return to this block's VSS port about as directly. Its source strip lands on
# five via2 cuts and a band in metal3 and metal4 runs to the VSS plate of the string. Through the
# VSS track it saw 36 ohm, and NBIAS rose 0.36 mV.
lassign $mos(xmdio_foot) foot_x foot_y
set foot_strip [strip xmdio_foot 1]
set band_y [expr {$foot_y + 3.5}]
foreach step {0 1 2 3 4} {
    via2 $foot_strip [expr {$band_y - 0.49 * $step}]
}
rect metal2 [expr {$foot_strip - 0.2}] [expr {$band_y - 2.16}] [expr {$foot_strip + 0.2}] [expr {$band_y + 0.2}]
rect metal3 [expr {$foot_strip - 0.25}] [expr {$band_y - 2.21}] [expr {$foot_strip + 0.25}] [expr {$band_y + 0.4}]
set band_end [expr {[head_x $string_x $string_nx 1] + 0.93}]
rect metal3 [expr {$foot_strip - 0.25}] [expr {$band_y - 0.4}] $band_end [expr {$band_y + 0.4}]
rect metal4 [expr {$foot_strip + 0.3}] [expr {$band_y - 0.4}] $band_end [expr {$band_y + 0.4}]
via3_block [expr {$foot_strip + 1.0}] $band_y 3 1
via3_block [head_x $string_x $string_nx 0] $band_y 3 1
via3_block [head_x $string_x $string_nx 1] $band_y 3 1

# Replica unit and gate resistors: dummy, xrgate_a, xrgate_b, xrrep, dummy
# The sink current leaves the gate resistors on one riser and the replica gates read their heads
# on another, so the wire to the sink adds nothing to the drop from VB.
set replica_nx 5
dummy_heads $replica_x $replica_y $replica_nx 0
dummy_heads $replica_x $replica_y $replica_nx 4
foreach side {1 -1} {
    head_plate $replica_x $replica_y $replica_nx 1 2 $side
    head_plate $replica_x $replica_y $replica_nx 3 3 $side
}
set vb_y [head_landing $replica_x $replica_y $replica_nx 1 1]
head_landing $replica_x $replica_y $replica_nx 2 1
set vb_x [head_x $replica_x $replica_nx 1]
rect metal3 [expr {$vb_x - 0.93}] [expr {$vb_y - 0.98}] [expr {[head_x $replica_x $replica_nx 2] + 0.93}] [expr {$vb_y + 1.45}]
term VB [expr {$vb_x + 0.5}] $vb_y 2
set gate_y [head_landing $replica_x $replica_y $replica_nx 1 -1]
head_landing $replica_x $replica_y $replica_nx 2 -1
rect metal3 [expr {$vb_x - 0.93}] [expr {$gate_y - 1.45}] [expr {[head_x $replica_x $replica_nx 2] + 0.93}] [expr {$gate_y + 0.98}]
term REPLICA_GATE [expr {[head_x $replica_x $replica_nx 2] + 0.2}] $gate_y 2
term REPLICA_GATE_TAP [expr {$vb_x - 0.6}] $gate_y
set tapl_x [head_x $replica_x $replica_nx 3]
set tapl_y [head_landing $replica_x $replica_y $replica_nx 3 1]
set source_y [head_landing $replica_x $replica_y $replica_nx 3 -1]
term SOURCE [expr {$tapl_x + 0.2}] $source_y 2

# Resistor rings to VSS through the dummy heads
rect metal2 [expr {[head_x $replica_x $replica_nx 4] - 0.93}] [expr {$replica_y + $head_dy - 0.2}] \
    [expr {[head_x $replica_x $replica_nx 4] + 0.93}] [expr {$replica_y + $head_dy + 2.17}]
set ring_tie_x [head_x $replica_x $replica_nx 4]
set ring_tie_y [expr {$replica_y + $head_dy + 1.5}]
via2 $ring_tie_x $ring_tie_y
term VSS $ring_tie_x $ring_tie_y

# CAPACITORS
# The top plate leaves on TopMetal1 to a via stack left of the MIM, the bottom plate on a metal5
# tab from its left rim, and both drop in metal4 to their tracks.
# In an array, both straps run across the row of units next to the channel.
proc cap_terminals {cap_x cap_y width height top_net bottom_net side {units 1}} {
    set left [expr {$cap_x - $width / 2.0}]
    set stack_x [expr {$left - 2.5}]
    set tab_x [expr {$left - 5.0}]
    set tab_y [expr {$cap_y + $side * ($height / 2.0 - 4.0)}]
    set plate_x [expr {$left + $width - $width / (2.0 * $units)}]
    set cap_y [expr {$cap_y + $side * ($height / 2.0 - $height / (2.0 * $units))}]
    rect metal6 [expr {$stack_x - 1.0}] [expr {$cap_y - 1.0}] $plate_x [expr {$cap_y + 1.0}]
    rect metal5 [expr {$stack_x - 0.7}] [expr {$cap_y - 0.7}] [expr {$stack_x + 0.7}] [expr {$cap_y + 0.7}]
    rect via5 [expr {$stack_x - 0.45}] [expr {$cap_y - 0.45}] [expr {$stack_x + 0.45}] [expr {$cap_y + 0.45}]
    term $top_net $stack_x $cap_y 1 metal5
    rect metal5 [expr {$tab_x - 0.3}] [expr {$tab_y - 0.3}] [expr {$left + ($units > 1 ? $width - 0.5 : 0.5)}] [expr {$tab_y + 0.3}]
    term $bottom_net $tab_x $tab_y 1 metal5
}
cap_terminals $ccmp_x $ccmp_y $ccmp_width $ccmp_height PBIAS VDD -1 2
cap_terminals $cvb_x $cvb_y $cvb_width $cvb_height VB VSS 1
cap_terminals $cnb_x $cnb_y $cnb_width $cnb_height NBIAS VSS 1

# RISERS AND TRACKS
# Tracks are ordered by the mean height of their terminals, so that most risers stay on their
# own side of the channel.
set ranked {}
foreach net $track_nets {
    set total 0.0
    set n 0
    foreach terminal $terminals {
        if {[lindex $terminal 0] eq $net} {
            set total [expr {$total + [lindex $terminal 2]}]
            incr n
        }
    }
    if {$n == 0} {
        puts "NO TERMINAL ON $net"
        quit -noprompt
    }
    lappend ranked [list [expr {$total / $n}] $net]
}
set y $track_y0
foreach entry [lsort -real -index 0 $ranked] {
    set net [lindex $entry 1]
    set y [expr {$y + $track_width($net) / 2.0}]
    set track_y($net) $y
    set y [expr {$y + $track_width($net) / 2.0 + 0.6}]
}
# Risers of different terminals must not come within metal4 spacing where their spans overlap
proc riser_width {cuts} {
    return [expr {$cuts == 1 ? 0.5 : $cuts * 0.41 + 0.28}]
}
set count [llength $terminals]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $terminals $i] net1 x1 y1 cuts1
    set low1 [expr {min($y1, $track_y($net1)) - 0.5}]
    set high1 [expr {max($y1, $track_y($net1)) + 0.5}]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $terminals $j] net2 x2 y2 cuts2
        set low2 [expr {min($y2, $track_y($net2)) - 0.5}]
        set high2 [expr {max($y2, $track_y($net2)) + 0.5}]
        set clearance [expr {abs($x1 - $x2) - ([riser_width $cuts1] + [riser_width $cuts2]) / 2.0}]
        if {$clearance < 0.25 && $low1 < $high2 && $low2 < $high1} {
            puts "RISER CLASH $net1 at [fmt $x1] [fmt $y1] and $net2 at [fmt $x2] [fmt $y2]"
            quit -noprompt
        }
    }
}
foreach terminal $terminals {
    lassign $terminal net x y cuts
    set ty $track_y($net)
    vband metal4 $x $y $ty [riser_width $cuts]
    if {$cuts == 1} {
        via4 $x $ty
    } else {
        via4_block $x $ty $cuts 1
    }
    lappend track_x($net) $x
}
foreach net $track_nets {
    set xs [lsort -real $track_x($net)]
    hband metal5 $track_y($net) [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}] $track_width($net)
}

# PORTS AND PROBED NETS
# The startup bench reads SENSE and the head of xrrep at SOURCE
label_ports [list \
        VREF metal5 [lindex [lsort -real $track_x(VREF)] 0] $track_y(VREF) \
        TAPL metal3 $tapl_x $tapl_y \
        VB metal3 $vb_x [expr {$vb_y + 0.98}] \
        NBIAS metal5 [lindex [lsort -real $track_x(NBIAS)] 0] $track_y(NBIAS) \
        PBIAS metal5 [lindex [lsort -real $track_x(PBIAS)] 0] $track_y(PBIAS) \
        VDD metal5 [lindex [lsort -real $track_x(VDD)] 0] $track_y(VDD) \
        VSS metal3 $vss_x [expr {$vss_y + 0.98}]]
box [fmt [expr {$sense_x - 0.2}]] [fmt [expr {$sense_y + 0.78}]] [fmt [expr {$sense_x + 0.2}]] [fmt [expr {$sense_y + 1.18}]]
label SENSE c metal3
box [fmt [expr {$tapl_x - 0.7}]] [fmt [expr {$source_y - 0.2}]] [fmt [expr {$tapl_x - 0.3}]] [fmt [expr {$source_y + 0.2}]]
label SOURCE c metal3

write_cell gr_bias
