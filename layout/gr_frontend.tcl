load gr_frontend -silent
source [file join [file dirname [info script]] geometry.tcl]

# The ring sits 0.38 um inside the outline of the cell
proc ringtie {name outline} {
    lassign $::mos($name) cx cy w l nf
    set reach [expr {min($w / 2.0 - 0.1, 1.0)}]
    rect metal1 [expr {[lindex $outline 0] + 0.38}] [expr {$cy - $reach}] \
        [expr {[strip $name 0] + 0.15}] [expr {$cy + $reach}]
    rect metal1 [expr {[strip $name $nf] - 0.15}] [expr {$cy - $reach}] \
        [expr {[lindex $outline 2] - 0.38}] [expr {$cy + $reach}]
}

# PLACEMENT

# Source resistors, dummy xrsh xrsl dummy
set resistor_x 70.0
set resistor_y 50.5
box 0 0 0 0
magic::gencell sg13g2::rppd rs w 2 l 7.47 nx 4 bar 0 res_diff_spacing 0.65 end_spacing 0.65
set resistor_outline [place rs $resistor_x $resistor_y]

# Common-gate pair, two halves of each device placed crosswise
# A is xmph (well SH), B is xmpl (well SL). Each half has eight fingers and a dummy at each end.
set pair_left 55.63
set pair_right 84.37
set pair_top 36.2
set pair_bottom 21.1
foreach {half x y} [list a1 $pair_left $pair_top b1 $pair_right $pair_top \
                         b2 $pair_left $pair_bottom a2 $pair_right $pair_bottom] {
    set outline($half) [device sg13_lv_pmos $half $x $y 10 2 10]
}

# Loads in two rows, the lower one folded back under the upper one
# d is a diode and x a cross-coupled finger, p and n give the drain. The upper row holds fingers
# 1 to 10 of the sequence and the lower row 20 down to 11, so every device has its x centroid on
# the centre line. Neighbouring fingers share a drain, so each pair has one drain net.
set sequence(upper) {dp xp dn dn xn xn dp dp xp dp}
set sequence(lower) {dn xn dp dp xp xp dn dn xn dn}
set load_units [llength $sequence(upper)]
set load_nf [expr {$load_units + 2}]
set load_x 70.0
set load_upper 10.4
set load_lower 5.0
foreach {row y} [list upper $load_upper lower $load_lower] {
    set outline($row) [device sg13_lv_nmos $row $load_x $y 0.8 10 $load_nf]
}

# Pole capacitors, beside the pair
set outp_x [expr {[lindex $outline(upper) 0] - 1.75}]
set outn_x [expr {[lindex $outline(upper) 2] + 1.75}]
set vss_x [expr {$outn_x - 5.0}]
set cap_y [expr {($pair_top + $pair_bottom) / 2.0}]
set capp_x [expr {$outp_x + 17.0}]
set capn_x [expr {$outn_x - 17.0}]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cp w 10 l 10
place cp $capp_x $cap_y
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cn w 10 l 10
place cn $capn_x $cap_y

# WIRING

# Metal4 trunks of the pair
set gl_x 37.0
set gh_x 40.0
set sh_x 100.0
set sl_x 103.0

# Pair
# A takes its gates on the top pads (GH) and B on the bottom pads (GL), so both gate lines can
# run the full row without meeting.
foreach half {a1 b1 b2 a2} {
    dummy $half 0
    dummy $half 9
    ringtie $half $outline($half)
}
foreach {row y} [list top $pair_top bottom $pair_bottom] {
    set sh_y [expr {$y + 3.0}]
    set sl_y [expr {$y + 1.0}]
    set outp_y [expr {$y - 1.0}]
    set outn_y [expr {$y - 3.0}]
    if {$row eq "top"} {
        set a a1
        set b b1
    } else {
        set a a2
        set b b2
    }
    set gh_y [pad $a 1]
    set gl_y [pad $b -1]
    hwire metal3 $sh_y [strip $a 1] $sh_x
    hwire metal3 $sl_y [strip $b 1] $sl_x
    hwire metal3 $outp_y $outp_x [strip $a 8]
    hwire metal3 $outn_y [strip $b 2] $outn_x
    set gate_end [expr {max([finger $a 8], [finger $b 8])}]
    hwire metal3 $gh_y $gh_x $gate_end
    hwire metal3 $gl_y $gl_x $gate_end
    foreach k {1 3 5 7 9} {
        via2 [strip $a $k] $sh_y
        via2 [strip $b $k] $sl_y
    }
    foreach k {2 4 6 8} {
        via2 [strip $a $k] $outp_y
        via2 [strip $b $k] $outn_y
    }
    foreach j {1 2 3 4 5 6 7 8} {
        via2 [finger $a $j] $gh_y
        via2 [finger $b $j] $gl_y
    }
    via3 $sh_x $sh_y
    via3 $sl_x $sl_y
    via3 $outp_x $outp_y
    via3 $outn_x $outn_y
    via3 $gh_x $gh_y
    via3 $gl_x $gl_y
}
vwire metal4 $gh_x [expr {$pair_bottom + 5.22}] [expr {$pair_top + 5.22}]
vwire metal4 $gl_x [expr {$pair_bottom - 5.22}] [expr {$pair_top - 5.22}]

# Loads
# Each row has an OUTP and an OUTN bus in metal3, one above and one below it, and a VSS bus in
# metal4 along its sources. Even strips are shared drains.
set bus(upper,1) outp
set bus(upper,-1) outn
set bus(lower,1) outn
set bus(lower,-1) outp
set bus_y(upper,1) [expr {$load_upper + 2.45}]
set bus_y(upper,-1) [expr {($load_upper + $load_lower) / 2.0}]
set bus_y(lower,1) $bus_y(upper,-1)
set bus_y(lower,-1) [expr {$load_lower - 2.45}]
foreach {row y} [list upper $load_upper lower $load_lower] {
    dummy $row 0
    dummy $row [expr {$load_units + 1}]
    ringtie $row $outline($row)
    hwire metal4 $y [expr {[strip $row 1] - 2.1}] $vss_x
    for {set k 1} {$k <= $load_units + 1} {incr k 2} {
        via2 [strip $row $k] $y
        via3 [strip $row $k] $y
    }
    for {set j 1} {$j <= $load_units} {incr j} {
        set unit [lindex $sequence($row) [expr {$j - 1}]]
        set drain [expr {[string index $unit 1] eq "p" ? "outp" : "outn"}]
        if {$unit eq "dp" || $unit eq "xn"} {
            set gate outp
        } else {
            set gate outn
        }
        set side [expr {$bus($row,1) eq $gate ? 1 : -1}]
        set pad_y [pad $row $side]
        via2 [finger $row $j] $pad_y
        vwire metal3 [finger $row $j] $pad_y $bus_y($row,$side)
        if {$j % 2 == 0} {
            set side [expr {$bus($row,1) eq $drain ? 1 : -1}]
            via2 [strip $row $j] $y
            vwire metal3 [strip $row $j] $y $bus_y($row,$side)
        }
    }
}
set load_end [finger upper $load_units]
hwire metal3 $bus_y(upper,1) $outp_x $load_end
hwire metal3 $bus_y(lower,-1) $outp_x $load_end
hwire metal3 $bus_y(upper,-1) [finger upper 1] $outn_x
via3 $outp_x $bus_y(upper,1)
via3 $outp_x $bus_y(lower,-1)
via3 $outn_x $bus_y(upper,-1)

# Resistors
# rs holds a dummy, xrsh, xrsl and a dummy at a pitch of 2.48 um, heads 3.975 um from the centre
set head_y 3.975
foreach k {0 1 2 3} {
    set head_x($k) [expr {$resistor_x + ($k - 1.5) * 2.48}]
}

# Dummies shorted to the ring
foreach k {0 3} {
    rppd_dummy $head_x($k) $resistor_y
}
set taph_y [expr {$resistor_y + 7.0}]
set sh_end [expr {$resistor_y - 7.0}]
set sl_end [expr {$resistor_y - 5.5}]
set top [expr {$resistor_y + $head_y}]
set bottom [expr {$resistor_y - $head_y}]

# Tap heads
# The tap current of xrsh includes Idac, so every ohm here is a gain error. Each tap lands on
# its head through plates in metal2 and metal3 with 20 via2 cuts (about 0.5 ohm), and both
# sides are drawn alike. The rows are 0.29 um apart, which an array of more than three rows
# and columns needs in one direction (V2.b1).
foreach k {1 2} {
    rect metal2 [expr {$head_x($k) - 0.93}] [expr {$top - 0.2}] \
        [expr {$head_x($k) + 0.93}] [expr {$top + 2.17}]
    rect metal3 [expr {$head_x($k) - 0.93}] [expr {$top - 0.25}] \
        [expr {$head_x($k) + 0.93}] [expr {$taph_y + 0.25}]
    foreach dx {-0.63 -0.21 0.21 0.63} {
        foreach dy {0 0.49 0.98 1.47 1.96} {
            via2 [expr {$head_x($k) + $dx}] [expr {$top + $dy}]
        }
    }
}

# Pair source lines
# Each source line leaves its head on a via of its own, 0.49 um right of the centre on both
# sides, and carries only the branch current.
set source_dx 0.49
foreach {k bottom_y trunk_x} [list 1 $sh_end $sh_x 2 $sl_end $sl_x] {
    set x [expr {$head_x($k) + $source_dx}]
    via2 $x $bottom
    vwire metal3 $x $bottom_y $bottom
    hwire metal3 $bottom_y $x $trunk_x
    via3 $trunk_x $bottom_y
}
vwire metal4 $sh_x [expr {$pair_bottom + 3.0}] $sh_end
vwire metal4 $sl_x [expr {$pair_bottom + 1.0}] $sl_end

# DAC line
# Idac leaves the head of xrsh on its own two cuts at the left end and runs in metal4 to the SH
# port, so no wire carries both Idac and the branch current (Kelvin join at the head).
set dac_x [expr {$head_x(1) - 0.5}]
set dac_port_y [expr {$resistor_y - 7.9}]
rect metal2 [expr {$dac_x - 0.41}] [expr {$bottom - 0.2}] [expr {$dac_x + 0.41}] [expr {$bottom + 0.2}]
foreach dx {-0.21 0.21} {
    via2 [expr {$dac_x + $dx}] $bottom
    via3 [expr {$dac_x + $dx}] $bottom
}
vwire metal4 $dac_x $dac_port_y $bottom

# Resistor ring to the VSS trunk
set tie_x [expr {[lindex $resistor_outline 2] + 0.5}]
rect metal1 [expr {[lindex $resistor_outline 2] - 0.54}] [expr {$resistor_y - 0.5}] \
    [expr {$tie_x + 0.3}] [expr {$resistor_y + 0.5}]
via via1 metal1 metal2 $tie_x $resistor_y
via2 $tie_x $resistor_y
via3 $tie_x $resistor_y
hwire metal4 $resistor_y $tie_x $vss_x
vwire metal4 $vss_x $load_lower $resistor_y

# Capacitors
# The top plate leaves on TopMetal1 to a via stack on its trunk, the bottom plate on a Metal5 tab.
# Magic's own rules flag the TopMetal1 strap where it crosses the MIM edge (MIM.e), but the
# kit's KLayout deck accepts it.
set capp_tab [expr {$capp_x + 8.0}]
foreach {cap cap_x trunk_x tab_x} [list cp $capp_x $outp_x $capp_tab cn $capn_x $outn_x $vss_x] {
    rect metal6 [expr {min($cap_x, $trunk_x) - 1.0}] [expr {$cap_y - 1.0}] \
        [expr {max($cap_x, $trunk_x) + 1.0}] [expr {$cap_y + 1.0}]
    rect metal5 [expr {$trunk_x - 0.7}] [expr {$cap_y - 0.7}] [expr {$trunk_x + 0.7}] [expr {$cap_y + 0.7}]
    rect via5 [expr {$trunk_x - 0.45}] [expr {$cap_y - 0.45}] [expr {$trunk_x + 0.45}] [expr {$cap_y + 0.45}]
    via via4 metal4 metal5 $trunk_x $cap_y
    set rim [expr {$tab_x > $cap_x ? $cap_x + 5.0 : $cap_x - 5.0}]
    rect metal5 [expr {min($rim, $tab_x) - 0.3}] [expr {$cap_y + 3.0}] \
        [expr {max($rim, $tab_x) + 0.3}] [expr {$cap_y + 3.6}]
    via via4 metal4 metal5 $tab_x [expr {$cap_y + 3.3}]
}
vwire metal4 $outp_x $bus_y(lower,-1) [expr {$pair_top - 1.0}]
vwire metal4 $outn_x $bus_y(upper,-1) [expr {$pair_top - 3.0}]
vwire metal4 $capp_tab $load_upper [expr {$cap_y + 3.3}]

# PORTS
label_ports [list \
        TAPH metal3 $head_x(1) $taph_y \
        TAPL metal3 $head_x(2) $taph_y \
        SH metal4 $dac_x $dac_port_y \
        SL metal4 $sl_x [expr {$pair_top + 1.0}] \
        GH metal4 $gh_x [expr {$pair_bottom + 12.0}] \
        GL metal4 $gl_x [expr {$pair_bottom + 5.0}] \
        OUTP metal4 $outp_x [expr {$pair_bottom + 5.0}] \
        OUTN metal4 $outn_x [expr {$pair_bottom + 5.0}] \
        VSS metal4 $vss_x [expr {$pair_bottom + 5.0}]]

write_cell gr_frontend
