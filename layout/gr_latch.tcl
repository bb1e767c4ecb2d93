load gr_latch -silent
source [file join [file dirname [info script]] geometry.tcl]

# DEVICE ACCESS
# Every device but the input pair is drawn without generator strip vias. A strip is reached
# through a via1 at the strip and a narrow metal2 tab that leaves sideways, so the tab keeps
# clear of the gate pads even on 0.5 um fingers.
proc tab {name k side {dy 0.0}} {
    lassign $::mos($name) cx cy w l nf
    set x [strip $name $k]
    set y [expr {$cy + $dy}]
    set end [expr {$x + $side * 0.5}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal2 [expr {min($x, $end) - 0.15}] [expr {$y - 0.105}] [expr {max($x, $end) + 0.15}] [expr {$y + 0.105}]
    via2 $end $y
    return $end
}

# Via2 straight onto the generator's gate pad, whose metal2 encloses the cut
proc gate {name j side} {
    lassign $::mos($name) cx cy w l nf
    set x [finger $name $j]
    set y [pad $name $side]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    return $y
}

# A gate pad alone is below the metal2 minimum area, so each one gets a stub outwards
proc pad_stubs {name} {
    lassign $::mos($name) cx cy w l nf
    for {set j 0} {$j < $nf} {incr j} {
        set x [finger $name $j]
        foreach side {-1 1} {
            set y [pad $name $side]
            rect metal2 [expr {$x - 0.1}] [expr {min($y, $y + $side * 0.5) - 0.1}] \
                [expr {$x + 0.1}] [expr {max($y, $y + $side * 0.5) + 0.1}]
        }
    }
}

proc ring_x {name side} {
    lassign $::mos($name) cx cy w l nf
    return [expr {$cx + $side * ($nf * ($l + 0.38) / 2.0 + 0.51)}]
}

proc ring_y {name side} {
    lassign $::mos($name) cx cy w l nf
    return [expr {$cy + $side * ($w / 2.0 + 0.59)}]
}

# Metal1 from an end strip to the ring beside it
proc strip_ring {name side} {
    lassign $::mos($name) cx cy w l nf
    set reach [expr {min($w / 2.0 - 0.1, 1.0)}]
    set k [expr {$side > 0 ? $nf : 0}]
    set x [strip $name $k]
    set ring [ring_x $name $side]
    rect metal1 [expr {min($x, $ring) - 0.15}] [expr {$cy - $reach}] [expr {max($x, $ring) + 0.15}] [expr {$cy + $reach}]
}

# Metal1 bridges between the rings of abutting devices
proc bridge_x {left right y} {
    rect metal1 [expr {[ring_x $left 1] - 0.08}] [expr {$y - 0.2}] [expr {[ring_x $right -1] + 0.08}] [expr {$y + 0.2}]
}

proc bridge_y {upper lower x} {
    rect metal1 [expr {$x - 0.2}] [expr {[ring_y $lower 1] - 0.08}] [expr {$x + 0.2}] [expr {[ring_y $upper -1] + 0.08}]
}

# Stack from metal3 to metal5
proc up {x y} {
    via3 $x $y
    via4 $x $y
}

# PLACEMENT
# Mirror-symmetric StrongARM about x = 0. Every A-side device has its B-side twin at -x, with
# the same wiring mirrored. The input pair is split in halves placed cross-quad (a1 b1 over
# b2 a2), so both devices share one centroid, and each half ends in a dummy finger on each
# side. The PMOS wells of the tail, the pair and the cross-coupled pair abut into one well.
set pair_x 3.61
set row1 0.0
set row2 -6.1
foreach {name x y} [list a1 -$pair_x $row1 b1 $pair_x $row1 b2 -$pair_x $row2 a2 $pair_x $row2] {
    device sg13_lv_pmos $name $x $y 4 0.5 6
}
device sg13_lv_pmos tail 0 4.6 1 1 1 viasrc 0 viadrn 0
set core_x 1.41
set cross_p -12.2
set cross_n -18.8
set reset_y -22.15
foreach {side half} {-1 a 1 b} {
    set x [expr {$side * $core_x}]
    device sg13_lv_pmos cp$half $x $cross_p 4 0.5 1 viasrc 0 viadrn 0
    device sg13_lv_nmos cn$half $x $cross_n 2 0.5 1 viasrc 0 viadrn 0
    device sg13_lv_nmos ro$half $x $reset_y 0.5 0.5 1 viasrc 0 viadrn 0
    device sg13_lv_nmos rx$half [expr {$side * 4.23}] $reset_y 0.5 0.5 1 viasrc 0 viadrn 0
}

# Output inverters, outside the tracks
# Each inverter is the only load on OUTA or OUTB outside the core, and the two are drawn as
# mirror images. The NMOS has no ring, because a 0.3 um finger leaves no room for a via inside
# one. The rings around it tie the substrate.
set inverter_x 13.5
foreach {side half} {-1 a 1 b} {
    set x [expr {$side * $inverter_x}]
    device sg13_lv_pmos ip$half $x -11.2 2 0.13 1 viasrc 0 viadrn 0
    device sg13_lv_nmos in$half $x -15.5 0.3 0.13 1 viasrc 0 viadrn 0 guard 0
}

# Logic, PMOS over NMOS in columns
# Clock inverter, the two NAND gates of the set-reset latch and the output buffer
set logic_p -30.0
set logic_n -40.0
set logic_pitch 5.0
set columns {
    clk  {4 0.13} {2 0.13}
    q    {0.5 0.13} {0.5 0.13}
    qm   {0.5 0.13} {0.5 0.13}
    qb   {0.5 0.13} {0.5 0.13}
    qbm  {0.5 0.13} {0.5 0.13}
    out  {1 0.13} {0.5 0.13}
}
set column 0
foreach {stage psize nsize} $columns {
    set x [expr {($column - 2.5) * $logic_pitch}]
    set column_x($stage) $x
    device sg13_lv_pmos ${stage}_p $x $logic_p {*}$psize 1 viasrc 0 viadrn 0
    device sg13_lv_nmos ${stage}_n $x $logic_n {*}$nsize 1 viasrc 0 viadrn 0
    incr column
}

# TRACKS
set inp_x -10.0
set xa_x -9.0
set sa_x -15.5
set vdd_x 17.0
set vdd_y 8.0
set vdd_line [expr {$logic_p + 4.0}]
set vss_line [expr {$logic_n - 4.0}]
set latchb_y -24.0

# INPUT PAIR
# Per row: INP on the top pads and INN on the bottom pads, XA below INP, TAIL at the centre
# and XB above INN, so each drain line sees its own gate line at the same distance.
foreach name {a1 b1 b2 a2} {
    dummy $name 0
    dummy $name 5
    pad_stubs $name
}
foreach {row a b drain_a drain_b} [list $row1 a1 b1 1.2 -1.2 $row2 a2 b2 1.2 -1.2] {
    set tail_y $row
    set xa_y [expr {$row + $drain_a}]
    set xb_y [expr {$row + $drain_b}]
    hwire metal3 $tail_y [strip a1 1] [strip b1 5]
    foreach k {1 3 5} {
        via2 [strip $a $k] $tail_y
        via2 [strip $b $k] $tail_y
    }
    foreach k {2 4} {
        via2 [strip $a $k] $xa_y
        via2 [strip $b $k] $xb_y
    }
    hwire metal3 $xa_y $xa_x [strip $a 4]
    hwire metal3 $xb_y [expr {-$xa_x}] [strip $b 2]
    via3 $xa_x $xa_y
    via3 [expr {-$xa_x}] $xb_y
    foreach j {1 2 3 4} {
        gate $a $j 1
        gate $b $j -1
    }
    set inp_y [pad $a 1]
    set inn_y [pad $b -1]
    hwire metal3 $inp_y $inp_x [finger $a 4]
    hwire metal3 $inn_y [finger $b 1] [expr {-$inp_x}]
    via3 $inp_x $inp_y
    via3 [expr {-$inp_x}] $inn_y
    set row_inp($a) $inp_y
    set row_inn($b) $inn_y
}
vwire metal4 $inp_x $row_inp(a1) $row_inp(a2)
vwire metal4 [expr {-$inp_x}] $row_inn(b1) $row_inn(b2)

# Well ties of the core PMOS
# The pair and cross-coupled rings reach VDD through metal1 bridges to the tail ring, which is
# tied to the tail source.
bridge_x a1 b1 $row1
bridge_x b2 a2 $row2
bridge_y a1 b2 -$pair_x
bridge_y b1 a2 $pair_x
bridge_y tail a1 -0.9
bridge_y tail b1 0.9
bridge_y b2 cpa -$core_x
bridge_y a2 cpb $core_x
bridge_x cpa cpb $cross_p

# TAIL
strip_ring tail -1
pad_stubs tail
set x [tab tail 0 -1]
up $x 4.6
vwire metal5 $x 4.6 $vdd_y
set tail_x [tab tail 1 1]
via3 $tail_x 4.6
vwire metal4 $tail_x 4.6 $row2
via3 $tail_x $row1
via3 $tail_x $row2
set y [gate tail 0 1]
up 0 $y
vwire metal5 0 $y $latchb_y

# CROSS-COUPLED PAIRS AND RESET SWITCHES
# OUTA runs down a metal4 line beside its own devices and crosses to the B-side gates on one
# line a pair. OUTA takes the bottom pads and OUTB the top pads, with equal lengths and vias.
foreach {side half other} {-1 a b 1 b a} {
    set out_x [expr {$side * 0.47}]
    set x_x [expr {$side * 2.35}]
    set outer [expr {$side > 0 ? 1 : 0}]
    set inner [expr {1 - $outer}]
    pad_stubs cp$half
    pad_stubs cn$half
    pad_stubs ro$half
    pad_stubs rx$half

    # Cross-coupled PMOS, source XA outside and drain OUTA inside
    tab cp$half $outer $side 1.0
    hwire metal3 [expr {$cross_p + 1.0}] $x_x [expr {$side * -$xa_x}]
    via3 [expr {$side * -$xa_x}] [expr {$cross_p + 1.0}]
    tab cp$half $inner [expr {-$side}] -1.0
    via3 $out_x [expr {$cross_p - 1.0}]
    vwire metal4 $out_x [pad cpa 1] $reset_y

    # Cross-coupled NMOS, source VSS to the ring
    strip_ring cn$half $side
    tab cn$half $inner [expr {-$side}]
    via3 $out_x $cross_n

    # Reset switches
    strip_ring ro$half $side
    tab ro$half $inner [expr {-$side}]
    via3 $out_x $reset_y
    strip_ring rx$half [expr {-$side}]
    set x [tab rx$half $outer $side]
    hwire metal3 $reset_y $x [expr {$side * -$xa_x}]
    via3 [expr {$side * -$xa_x}] $reset_y
    set x [tab rx$half $inner [expr {-$side}]]
    up $x $reset_y
    vwire metal5 $x $reset_y $vss_line
    up $x $vss_line
    foreach name [list ro$half rx$half] {
        lassign $mos($name) cx
        set y [gate $name 0 -1]
        vwire metal3 $cx $y $latchb_y
    }
}
vwire metal4 [expr {-$xa_x}] [expr {$row1 - 1.2}] $reset_y
vwire metal4 $xa_x [expr {$row1 + 1.2}] $reset_y

# Crossings
foreach {name pad_side from} {cpa 1 0.47 cpb -1 -0.47 cna 1 0.47 cnb -1 -0.47} {
    set y [gate $name 0 $pad_side]
    lassign $mos($name) cx
    hwire metal3 $y $from $cx
    via3 $from $y
}

# NMOS ring ties
bridge_x cna cnb $cross_n
bridge_y cna roa -$core_x
bridge_y cnb rob $core_x
bridge_x rxa roa $reset_y
bridge_x rob rxb $reset_y

# LATCHB to the reset gates, up to the tail in metal5 and down to the clock inverter in metal4
hwire metal3 $latchb_y -4.23 4.23
up 0 $latchb_y
set latchb_low [expr {$logic_n + 6.9}]
vwire metal4 0 $latchb_y $latchb_low
via3 0 $latchb_low

# OUTPUT INVERTERS
foreach {side half} {-1 a 1 b} {
    set out_x [expr {$side * 0.47}]
    set sa [expr {$side * -$sa_x}]
    set supply_x [expr {$side * 12.745}]
    set ground_x [expr {$side * 12.495}]
    set p ip$half
    set n in$half
    lassign $mos($p) px py
    lassign $mos($n) nx ny
    pad_stubs $p
    hwire metal3 [expr {$cross_p - 1.0}] $out_x $px
    set y [gate $p 0 -1]
    vwire metal3 $px $y [expr {$cross_p - 1.0}]

    # PMOS, SA outside and VDD inside
    set outer [expr {$side > 0 ? 1 : 0}]
    set inner [expr {1 - $outer}]
    strip_ring $p [expr {-$side}]
    set x [tab $p $outer $side]
    hwire metal3 $py $x $sa
    via3 $sa $py
    set x [tab $p $inner [expr {-$side}]]
    via3 $x $py
    vwire metal4 $x $py $vdd_y
    via4 $x $vdd_y

    # NMOS on metal1 stubs, since its gate pads leave no room beside the strips
    foreach k [list $outer $inner] dir [list $side [expr {-$side}]] {
        set sx [strip $n $k]
        set vx [expr {$sx + $dir * 0.75}]
        rect metal1 [expr {min($sx, $vx) - 0.13}] [expr {$ny - 0.08}] [expr {max($sx, $vx)}] [expr {$ny + 0.08}]
        rect metal1 [expr {$vx - 0.145}] [expr {$ny - 0.15}] [expr {$vx + 0.145}] [expr {$ny + 0.15}]
        rect via1 [expr {$vx - 0.1}] [expr {$ny - 0.1}] [expr {$vx + 0.1}] [expr {$ny + 0.1}]
        via2 $vx $ny
        set stub($k) $vx
    }
    hwire metal3 $ny $stub($outer) $sa
    via3 $sa $ny
    via3 $stub($inner) $ny
    vwire metal4 $stub($inner) $ny $vss_line
    via3 $stub($inner) $vss_line
    pad_stubs $n
    set y [gate $n 0 1]
    vwire metal3 $nx $y [expr {$cross_p - 1.0}]
    vwire metal4 $sa $py [expr {$logic_n + ($side < 0 ? 6.0 : 5.0)}]
    via3 $sa [expr {$logic_n + ($side < 0 ? 6.0 : 5.0)}]
}

# SUPPLIES
hwire metal5 $vdd_y -$vdd_x $vdd_x
foreach x [list -$vdd_x $vdd_x] {
    via4 $x $vdd_y
    vwire metal4 $x $vdd_y $vdd_line
    via3 $x $vdd_line
}
hwire metal3 $vdd_line -$vdd_x $vdd_x
hwire metal3 $vss_line -$vdd_x $vdd_x

# LOGIC
# Sources and drains leave on the strips' tabs to metal2 lines 1.2 um either side of the
# column, gates are joined in metal2 down the column and rings tap the supply lines.
proc logic_tab {name k side} {
    strip_tap $name $k $side
    lassign $::mos($name) cx
    return [expr {$cx + $side * 1.2}]
}

proc ring_rail {name side y} {
    lassign $::mos($name) cx cy w l nf
    set ring [ring_y $name $side]
    rect metal1 [expr {$cx - 0.2}] [expr {min($ring, $y)}] [expr {$cx + 0.2}] [expr {max($ring, $y)}]
    via via1 metal1 metal2 $cx $y
    via2 $cx $y
}

foreach {stage psize nsize} $columns {
    set x $column_x($stage)
    set p ${stage}_p
    set n ${stage}_n
    foreach name [list $p $n] {
        logic_tab $name 0 -1
        logic_tab $name 1 1
    }
    ring_rail $p 1 $vdd_line
    ring_rail $n -1 $vss_line
    rect metal2 [expr {$x - 0.15}] [pad $n 1] [expr {$x + 0.15}] [pad $p -1]
    rect metal2 [expr {$x - 0.1}] [expr {[pad $p 1] - 0.1}] [expr {$x + 0.1}] [expr {[pad $p 1] + 0.65}]
    rect metal2 [expr {$x - 0.1}] [expr {[pad $n -1] - 0.65}] [expr {$x + 0.1}] [expr {[pad $n -1] + 0.1}]

    # PMOS source to VDD
    set left [expr {$x - 1.2}]
    rect metal2 [expr {$left - 0.15}] $logic_p [expr {$left + 0.15}] $vdd_line
    via2 $left $vdd_line
    set drain($stage) [expr {$x + 1.2}]
    set source($stage) $left
}

# NMOS sources to VSS, except the upper devices of the NAND stacks
foreach stage {clk qm qbm out} {
    set left $source($stage)
    rect metal2 [expr {$left - 0.15}] $vss_line [expr {$left + 0.15}] $logic_n
    via2 $left $vss_line
}

# Outputs that join PMOS and NMOS drains
foreach stage {clk q qb out} {
    set d $drain($stage)
    rect metal2 [expr {$d - 0.15}] $logic_n [expr {$d + 0.15}] $logic_p
}

# NAND stacks and the second PMOS of each gate
foreach {upper lower} {q qm qb qbm} {
    via2 $source($upper) $logic_n
    via2 $drain($lower) $logic_n
    hwire metal3 $logic_n $source($upper) $drain($lower)
    via2 $drain($upper) $logic_p
    via2 $drain($lower) $logic_p
    hwire metal3 $logic_p $drain($upper) $drain($lower)
}

# Gate lines
set q_y [expr {$logic_n + 3.0}]
set qb_y [expr {$logic_n + 4.0}]
set sb_y [expr {$logic_n + 5.0}]
set sa_y [expr {$logic_n + 6.0}]
via2 $drain(q) $q_y
via2 $column_x(qbm) $q_y
hwire metal3 $q_y $drain(q) $column_x(qbm)
via2 $drain(qb) $qb_y
via2 $column_x(qm) $qb_y
via2 $column_x(out) $qb_y
hwire metal3 $qb_y $column_x(qm) $column_x(out)
via2 $column_x(q) $sb_y
hwire metal3 $sb_y $column_x(q) [expr {-$sa_x}]
via2 $column_x(qb) $sa_y
hwire metal3 $sa_y $sa_x $column_x(qb)
via2 $column_x(clk) $q_y
set latch_x [expr {$column_x(clk) - 4.5}]
hwire metal3 $q_y $latch_x $column_x(clk)
via2 $drain(clk) $latchb_low
hwire metal3 $latchb_low $drain(clk) 0
set cmp_y [expr {$logic_n - 2.5}]
rect metal2 [expr {$drain(out) - 0.15}] $cmp_y [expr {$drain(out) + 0.15}] $logic_n

# PORTS
set ports [list INP metal4 $inp_x [expr {$row2 + 2.22}] INN metal4 [expr {-$inp_x}] [expr {$row2 - 2.22}] \
    LATCH metal3 $latch_x $q_y CMP metal2 $drain(out) $cmp_y VDD metal5 0 $vdd_y VSS metal3 0 $vss_line]
label_ports $ports 0.1

write_cell gr_latch
