# ------------------------------------------------------------------------------
# bias.tcl    Bias block layout
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# mirror sizes the fingers of M1, M2, M8 and M9, reference those of M3 and M4,
# and startup M6 and M7. There are cap_n MIMs on each of vb1 and vb2. Finger
# counts must be even.
array set bias_size {
    mirror_w        8.0
    mirror_l        1.0
    mirror_dummy    2
    m1_nf           8
    m2_nf           8
    m8_nf           190
    m9_nf           194
    reference_w     4.0
    reference_l     2.0
    m3_nf           8
    m4_nf           2
    m5_w            0.5
    m5_l            10.0
    startup_w       2.0
    startup_l       1.0
    rs_w            1.0
    rs_l            10.0
    re1_w           3.0
    re1_l           18.25
    re2_w           3.0
    re2_l           20.18
    rb1_w           1.0
    rb1_l           1.46
    rb1_n           15
    rb2_w           4.0
    rb2_l           0.66
    rb2_n           20
    cap_w           30.0
    cap_l           30.0
    cap_n           4
}

set bias_npn_gds build/layout/npn13G2_nx1.gds

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc bias_um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc bias_paint {layers x1 y1 x2 y2} {
    box [bias_um $x1] [bias_um $y1] [bias_um $x2] [bias_um $y2]
    foreach layer $layers {
        paint $layer
    }
}

# Cuts of one via level inside the overlap x1 y1 x2 y2 of its two metals
proc bias_via {level x1 y1 x2 y2} {
    bias_paint via$level [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Cuts from metal level from to level to, each metal grown around them
proc bias_stack {x1 y1 x2 y2 from to} {
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level == 6 ? 0.45 : 0.06}]
        bias_paint metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        if {$level < $to} {
            bias_paint via$level $x1 $y1 $x2 $y2
        }
    }
}

proc bias_port {name layer x1 y1 x2 y2} {
    bias_paint $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# Generated cells have their origin at their centre
proc bias_place {device parameters x y} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$parameters]
    getcell $cell child 0 0 parent [bias_um $x] [bias_um $y]
}

# ------------------------------------------------------------------------------
# MOS islands
# ------------------------------------------------------------------------------
# One generated device per island, with the active's lower left corner at x y.
# Diffusion i carries net i of nets and gate j net j of gates. The gate contacts
# sit on side (bottom or top). A run of gates at an island end on the net of the
# end diffusion is a dummy, and is tied to that diffusion.
# The offsets follow the kit generator, which leaves 0.38 um between gates and
# 0.34 um at the ends, and shifts the active 0.095 um away from the gate contacts.
proc bias_mos {island device w l nets gates x y side} {
    global bias_island
    set nf [llength $gates]
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]
    set cx [expr {$x + $width / 2.0}]
    set options [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0]

    if {$side eq "bottom"} {
        bias_place $device [concat $options topc 0 botc 1] $cx [expr {$y + $w / 2.0 - 0.095}]
        set bar [list [expr {$y - 0.415}] [expr {$y - 0.115}]]
    } else {
        bias_place $device [concat $options topc 1 botc 0] $cx [expr {$y + $w / 2.0 + 0.095}]
        set bar [list [expr {$y + $w + 0.115}] [expr {$y + $w + 0.415}]]
    }
    lassign $bar bar_bottom bar_top

    set diffusions {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend diffusions [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    set bias_island($island,x) $diffusions
    set bias_island($island,nets) $nets
    set bias_island($island,active) [list $x $y [expr {$x + $width}] [expr {$y + $w}]]
    set bias_island($island,bar) $bar
    set bias_island($island,groups) {}

    # gate bars
    set first 0
    for {set j 1} {$j <= $nf} {incr j} {
        if {$j < $nf && [lindex $gates $j] eq [lindex $gates $first]} {
            continue
        }
        set net [lindex $gates $first]
        set left [expr {[lindex $diffusions $first] + 0.25}]
        set right [expr {[lindex $diffusions $j] - 0.25}]
        if {$first == 0 && $net eq [lindex $nets 0]} {
            set left [expr {[lindex $diffusions 0] - 0.13}]
            bias_paint metal1 $left $bar_bottom [expr {$left + 0.26}] [expr {$y + $w / 2.0}]
        } elseif {$j == $nf && $net eq [lindex $nets $nf]} {
            set right [expr {[lindex $diffusions $nf] + 0.13}]
            bias_paint metal1 [expr {$right - 0.26}] $bar_bottom $right [expr {$y + $w / 2.0}]
        } else {
            lappend bias_island($island,groups) [list $net $left $right]
        }
        bias_paint metal1 $left $bar_bottom $right $bar_top
        set first $j
    }
}

# Metal1 from each diffusion on net out to y
proc bias_rail {island net y} {
    global bias_island
    lassign $bias_island($island,active) x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    foreach x $bias_island($island,x) diffusion_net $bias_island($island,nets) {
        if {$diffusion_net eq $net} {
            bias_paint metal1 [expr {$x - 0.13}] [expr {min($middle, $y)}] \
                [expr {$x + 0.13}] [expr {max($middle, $y)}]
        }
    }
}

# Metal2 strap across the active, with via1 on each diffusion on net
proc bias_strap {island net y1 y2 {x1 ""} {x2 ""}} {
    global bias_island
    lassign $bias_island($island,active) left bottom right top
    if {$x1 eq ""} {set x1 $left}
    if {$x2 eq ""} {set x2 $right}
    bias_paint metal2 $x1 $y1 $x2 $y2
    foreach x $bias_island($island,x) diffusion_net $bias_island($island,nets) {
        if {$diffusion_net eq $net} {
            bias_paint via1 [expr {$x - 0.1}] [expr {$y1 + 0.06}] [expr {$x + 0.1}] [expr {$y2 - 0.06}]
        }
    }
}

# Metal2 bus along the gate bars, with via1 on each bar on net
proc bias_gate_bus {island net y1 y2 {x1 ""} {x2 ""}} {
    global bias_island
    lassign $bias_island($island,active) left bottom right top
    lassign $bias_island($island,bar) bar_bottom bar_top
    if {$x1 eq ""} {set x1 $left}
    if {$x2 eq ""} {set x2 $right}
    bias_paint metal2 $x1 $y1 $x2 $y2
    foreach group $bias_island($island,groups) {
        lassign $group group_net group_left group_right
        if {$group_net eq $net} {
            bias_paint via1 [expr {$group_left + 0.05}] [expr {$bar_bottom + 0.05}] \
                [expr {$group_right - 0.05}] [expr {$bar_top - 0.05}]
        }
    }
}

proc bias_gate_x {island gate} {
    global bias_island
    set diffusions $bias_island($island,x)
    return [expr {([lindex $diffusions $gate] + [lindex $diffusions [expr {$gate + 1}]]) / 2.0}]
}

# ------------------------------------------------------------------------------
# Resistor strips
# ------------------------------------------------------------------------------
# Each resistor cell is made once and renamed, so that it can be found in the
# GDS by name. Where another block has already generated the same cell, a flat
# copy is taken instead, because a rename would carry that block's instances.
proc bias_resistor {name device w l} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    set parameters [list w $w l $l bar 0 guard 0]
    set defaults [magic::gencell_defaults $device sg13g2 [dict create {*}$parameters]]
    set generated ${device}_[magic::get_gencell_hash $defaults]
    if {[lsearch [cellname list allcells] $generated] >= 0} {
        pushstack $generated
        flatten $name
        popstack
    } else {
        cellname rename [magic::gencell_makecell sg13g2::$device {*}$parameters] $name
    }
    return $name
}

# Distance between the head contacts of a strip of length l, as the kit
# generator draws them
proc bias_span {device l} {
    return [expr {round($l * 100.0) / 100.0 + ($device eq "rsil" ? 0.4 : 0.56)}]
}

# Vertical strip of cell name with its lower head contact centred at x y,
# returning the y of both heads
proc bias_strip {name device w l x y} {
    set span [bias_span $device $l]
    set cell [bias_resistor $name $device $w $l]
    getcell $cell child 0 0 parent [bias_um $x] [bias_um [expr {$y + $span / 2.0}]]
    return [list $y [expr {$y + $span}]]
}

proc bias_head {x w y} {
    set half [expr {$w / 2.0 - 0.02}]
    bias_paint metal1 [expr {$x - $half}] [expr {$y - 0.105}] [expr {$x + $half}] [expr {$y + 0.105}]
}

# Series chain of n strips, the first at x and the others step apart. The last
# strip's upper head is free, and so is the first strip's upper head for an even
# n or its lower head for an odd n.
proc bias_chain {name device w l n x step y} {
    for {set k 0} {$k < $n} {incr k} {
        set heads [bias_strip $name $device $w $l [expr {$x + $k * $step}] $y]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set head [lindex $heads [expr {($n - $k) % 2 ? 1 : 0}]]
        set x1 [expr {$x + $k * $step}]
        set x2 [expr {$x1 + $step}]
        bias_paint metal1 [expr {min($x1, $x2)}] [expr {$head - 0.105}] \
            [expr {max($x1, $x2)}] [expr {$head + 0.105}]
    }
    return $heads
}

# ------------------------------------------------------------------------------
# Bias block
# ------------------------------------------------------------------------------
# Draws the block as cell name, with its lower left corner at 0 0, and leaves
# that cell loaded.
proc bias_draw {name {npn_gds ""}} {
    global bias_size bias_npn_gds bias_island
    foreach key {m1_nf m2_nf m8_nf m9_nf m3_nf m4_nf} {
        if {$bias_size($key) % 2} {
            error "bias_draw: $key must be even"
        }
    }
    array unset bias_island
    if {$npn_gds eq ""} {set npn_gds $bias_npn_gds}

    # Magic's own npn13G2 fails the kit deck, so the PCell's flat copy is read as is
    if {[lsearch [cellname list allcells] npn13G2_nx1] < 0} {
        set readonly [gds readonly]
        gds readonly true
        gds read [file normalize $npn_gds]
        gds readonly $readonly
    }
    load $name

    set w $bias_size(mirror_w)
    set l $bias_size(mirror_l)
    set dummy $bias_size(mirror_dummy)
    set half [expr {$w / 2.0}]
    set rw $bias_size(reference_w)
    set sw $bias_size(startup_w)

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------
    set row_a       1.5
    set bus_y       [expr {$row_a + $w + 2.0}]
    set row_b       [expr {$bus_y + 2.0}]
    set row_b_top   [expr {$row_b + $w}]
    set rail_y      [expr {$row_b_top + 2.4}]
    set span        [expr {max([bias_span rppd $bias_size(rb1_l)], [bias_span rppd $bias_size(rb2_l)])}]
    set re_span     [expr {max([bias_span rsil $bias_size(re1_l)], [bias_span rsil $bias_size(re2_l)])}]
    set re_y        [expr {$rail_y + 2.5}]

    # the emitter strips stand on the rail and end 0.8 um under the top edge
    set q_y         [expr {$rail_y + max(5.8, $span + 3.4, 2.5 + $re_span + 0.8 - 6.8)}]
    set height      [expr {$q_y + 6.8}]
    set route_y     [expr {$height - 3.2}]
    set pad_y       [expr {$height - 1.5}]
    set nmos_y      [expr {$row_a + 0.5}]
    set nmos_top    [expr {$nmos_y + $rw}]

    set vdd_left    1.0
    set pbias_x     6.0
    set vb1_x       8.0
    set mirror_x    12.0

    set bus_a       [list [expr {$row_a - 1.4}] [expr {$row_a - 0.115}]]
    set bus_b       [list [expr {$row_b_top + 0.115}] [expr {$row_b_top + 1.4}]]
    set bus_n       [list [expr {$nmos_top + 0.115}] [expr {$nmos_top + 1.4}]]

    # reference straps: rsource, pbias, nbias
    set track [expr {($rw - 0.25) / 3.0}]
    foreach k {0 1 2} net {rs pb nb} {
        set y1 [expr {$nmos_y + 0.25 + $k * $track}]
        set ${net}_y [list $y1 [expr {$y1 + $track - 0.4}]]
    }

    # --------------------------------------------------------------------------
    # M8 and M9, interleaved in two rows
    # --------------------------------------------------------------------------
    # Two-finger units share a drain, and M8 units are spread evenly among M9 units.
    set m8_units [expr {$bias_size(m8_nf) / 2}]
    set units [expr {$m8_units + $bias_size(m9_nf) / 2}]
    set order {}
    for {set u 0} {$u < $units} {incr u} {
        lappend order [expr {($u + 1) * $m8_units / $units > $u * $m8_units / $units ? "vb1" : "vb2"}]
    }
    set split [expr {($units + 1) / 2}]
    set rows [list [lrange $order 0 [expr {$split - 1}]] [lreverse [lrange $order $split end]]]

    set mirror_end 0.0
    foreach row {a b} side {bottom top} y [list $row_a $row_b] row_units $rows {
        set nets [lrepeat $dummy vdd]
        set gates [lrepeat $dummy vdd]
        foreach drain $row_units {
            lappend nets vdd $drain
            lappend gates pbias pbias
        }
        lappend nets {*}[lrepeat [expr {$dummy + 1}] vdd]
        lappend gates {*}[lrepeat $dummy vdd]
        bias_mos mirror_$row sg13_lv_pmos $w $l $nets $gates $mirror_x $y $side
        set mirror_end [expr {max($mirror_end, [lindex $bias_island(mirror_$row,active) 2])}]
    }

    set vb2_x       [expr {$mirror_end + 1.6}]
    set vdd_right   [expr {$vb2_x + 4.0}]
    set pair_x      [expr {$vdd_right + 5.5}]

    # drains: vb1 away from the vdd bus, vb2 next to it
    set vb2_end [expr {$vb2_x + 3.0}]
    bias_strap mirror_a vb1 [expr {$row_a + 0.3}] [expr {$row_a + $half - 0.3}] $vb1_x
    bias_strap mirror_a vb2 [expr {$row_a + $half + 0.3}] [expr {$row_a + $w - 0.3}] "" $vb2_end
    bias_strap mirror_b vb2 [expr {$row_b + 0.3}] [expr {$row_b + $half - 0.3}] "" $vb2_end
    bias_strap mirror_b vb1 [expr {$row_b + $half + 0.3}] [expr {$row_b + $w - 0.3}] $vb1_x

    # columns joining the rows
    bias_paint metal3 $vb1_x [expr {$row_a + 0.3}] [expr {$vb1_x + 3.0}] [expr {$route_y + 2.0}]
    bias_via 2 $vb1_x [expr {$row_a + 0.3}] [expr {$vb1_x + 3.0}] [expr {$row_a + $half - 0.3}]
    bias_via 2 $vb1_x [expr {$row_b + $half + 0.3}] [expr {$vb1_x + 3.0}] [expr {$row_b + $w - 0.3}]
    bias_paint metal3 $vb2_x [expr {$row_a + $half + 0.3}] $vb2_end [expr {$route_y + 2.0}]
    bias_via 2 $vb2_x [expr {$row_a + $half + 0.3}] $vb2_end [expr {$row_a + $w - 0.3}]
    bias_via 2 $vb2_x [expr {$row_b + 0.3}] $vb2_end [expr {$row_b + $half - 0.3}]

    # --------------------------------------------------------------------------
    # M1 and M2, ABBA between dummies
    # --------------------------------------------------------------------------
    set m1_units [expr {$bias_size(m1_nf) / 2}]
    set m2_units [expr {$bias_size(m2_nf) / 2}]
    set nets [lrepeat $dummy vdd]
    set gates [lrepeat $dummy vdd]
    while {$m1_units + $m2_units > 0} {
        foreach drain {pbias nbias nbias pbias} {
            set count [expr {$drain eq "pbias" ? "m1_units" : "m2_units"}]
            if {[set $count] > 0} {
                lappend nets vdd $drain
                lappend gates pbias pbias
                incr $count -1
            }
        }
    }
    lappend nets {*}[lrepeat [expr {$dummy + 1}] vdd]
    lappend gates {*}[lrepeat $dummy vdd]
    bias_mos pair sg13_lv_pmos $w $l $nets $gates $pair_x $row_a bottom
    set pair_end [lindex $bias_island(pair,active) 2]
    set nmos_x [expr {$pair_end + 5.0}]

    bias_strap pair pbias [expr {$row_a + 0.3}] [expr {$row_a + $half - 0.3}]
    bias_strap pair nbias [expr {$row_a + $half + 0.3}] [expr {$row_a + $w - 0.3}] "" [expr {$nmos_x + 0.5}]

    # --------------------------------------------------------------------------
    # M5, above M1 and M2
    # --------------------------------------------------------------------------
    set m5_x [expr {$pair_x + 4.0}]
    bias_mos m5 sg13_lv_pmos $bias_size(m5_w) $bias_size(m5_l) {vdd kick} {vss} $m5_x $row_b top
    lassign $bias_island(m5,x) m5_source m5_drain
    set m5_top [expr {$row_b + $bias_size(m5_w)}]
    set kick_y [expr {$m5_top + 1.5}]

    # --------------------------------------------------------------------------
    # vdd bus between the rows, over the well tie
    # --------------------------------------------------------------------------
    set bus_end [expr {$pair_end + 0.5}]
    bias_paint nwell [expr {$mirror_x - 0.31}] [expr {$row_a - 0.31}] [expr {$pair_end + 0.31}] [expr {$row_b_top + 0.31}]
    bias_paint ntap $mirror_x [expr {$bus_y - 1.2}] $pair_end [expr {$bus_y + 1.2}]
    bias_paint ntapc [expr {$mirror_x + 0.1}] [expr {$bus_y - 1.1}] [expr {$pair_end - 0.1}] [expr {$bus_y + 1.1}]
    bias_paint {metal1 metal2} $vdd_left [expr {$bus_y - 1.7}] $bus_end [expr {$bus_y + 1.7}]
    bias_via 1 $mirror_x [expr {$bus_y - 1.6}] $pair_end [expr {$bus_y + 1.6}]
    foreach x1 [list $mirror_x $vdd_right] x2 [list [expr {$vb2_x - 0.6}] $bus_end] {
        bias_paint metal3 $x1 [expr {$bus_y - 1.7}] $x2 [expr {$bus_y + 1.7}]
        bias_via 2 $x1 [expr {$bus_y - 1.6}] $x2 [expr {$bus_y + 1.6}]
    }
    foreach island {mirror_a pair} {
        bias_rail $island vdd [expr {$bus_y - 1.0}]
    }
    foreach island {mirror_b m5} {
        bias_rail $island vdd [expr {$bus_y + 1.0}]
    }

    # feeds up to the vdd pads
    foreach x [list $vdd_left $vdd_right] {
        bias_paint metal3 $x [expr {$bus_y - 1.7}] [expr {$x + 4.0}] $height
        bias_via 2 $x [expr {$bus_y - 1.6}] [expr {$x + 4.0}] [expr {$bus_y + 1.6}]
        bias_paint metal2 $x $pad_y [expr {$x + 4.0}] $height
        bias_via 2 $x $pad_y [expr {$x + 4.0}] $height
    }

    # --------------------------------------------------------------------------
    # pbias
    # --------------------------------------------------------------------------
    bias_gate_bus mirror_a pbias {*}$bus_a $pbias_x $bus_end
    bias_gate_bus pair pbias {*}$bus_a $pbias_x $bus_end
    bias_gate_bus mirror_b pbias {*}$bus_b $pbias_x [expr {$mirror_end + 0.5}]
    bias_paint metal3 $pbias_x [lindex $bus_a 0] [expr {$pbias_x + 1.0}] [lindex $bus_b 1]
    bias_via 2 $pbias_x [lindex $bus_a 0] [expr {$pbias_x + 1.0}] [lindex $bus_a 1]
    bias_via 2 $pbias_x [lindex $bus_b 0] [expr {$pbias_x + 1.0}] [lindex $bus_b 1]

    # M1 drains down to the gate bus and across to the reference
    set jumper [expr {$pair_end - 1.5}]
    lassign $pb_y pb_y1 pb_y2
    bias_paint metal3 $jumper [lindex $bus_a 0] [expr {$jumper + 1.0}] [expr {$row_a + $half - 0.3}]
    bias_via 2 $jumper [lindex $bus_a 0] [expr {$jumper + 1.0}] [lindex $bus_a 1]
    bias_via 2 $jumper [expr {$row_a + 0.3}] [expr {$jumper + 1.0}] [expr {$row_a + $half - 0.3}]
    bias_paint metal3 $jumper $pb_y1 [expr {$nmos_x - 0.2}] $pb_y2
    bias_via 2 [expr {$nmos_x - 1.0}] $pb_y1 [expr {$nmos_x - 0.2}] $pb_y2

    # --------------------------------------------------------------------------
    # Reference: M4 split to both ends of M3, then Rs, M6 and M7
    # --------------------------------------------------------------------------
    set rl $bias_size(reference_l)

    # M4 halves carry the vss dummies at the outer ends
    set nets {vss vss}
    set gates {vss}
    for {set f 0} {$f < $bias_size(m4_nf) / 2} {incr f} {
        lappend nets [expr {$f % 2 ? "vss" : "nbias"}]
        lappend gates nbias
    }
    bias_mos ref_left sg13_lv_nmos $rw $rl $nets $gates $nmos_x $nmos_y top
    set x [expr {[lindex $bias_island(ref_left,active) 2] + 1.0}]
    set m4_nets [lreverse $nets]
    set m4_gates [lreverse $gates]

    set nets {rsource}
    set gates {}
    for {set u 0} {$u < $bias_size(m3_nf) / 2} {incr u} {
        lappend nets pbias rsource
        lappend gates nbias nbias
    }
    bias_mos ref_middle sg13_lv_nmos $rw $rl $nets $gates $x $nmos_y top
    set x [expr {[lindex $bias_island(ref_middle,active) 2] + 1.0}]
    bias_mos ref_right sg13_lv_nmos $rw $rl $m4_nets $m4_gates $x $nmos_y top
    set ref_end [lindex $bias_island(ref_right,active) 2]

    # Rs stands on the rsource strap, between two dummies of its own size
    set rs_pitch [expr {$bias_size(rs_w) + 1.0}]
    set rs_dummy_left [expr {$ref_end + 2.0}]
    set rs_x [expr {$rs_dummy_left + $rs_pitch}]
    set rs_dummy_right [expr {$rs_x + $rs_pitch}]
    foreach x [list $rs_dummy_left $rs_x $rs_dummy_right] {
        lassign [bias_strip res_rs rppd $bias_size(rs_w) $bias_size(rs_l) $x [expr {([lindex $rs_y 0] + [lindex $rs_y 1]) / 2.0}]] \
            rs_bottom rs_top
    }

    # M6 and M7 share their source
    set startup_x [expr {$rs_dummy_right + 2.5}]
    bias_mos startup sg13_lv_nmos $sw $bias_size(startup_l) {kick vss pbias} {nbias kick} $startup_x $nmos_y top
    set startup_end [lindex $bias_island(startup,active) 2]
    set m6_gate [bias_gate_x startup 0]
    set m7_gate [bias_gate_x startup 1]
    set startup_bar [lindex $bias_island(startup,bar) 0]
    set width [expr {$startup_end + 5.5}]
    set vss_x [expr {$width - 2.5}]

    # straps
    lassign $bias_island(ref_middle,active) x1
    bias_strap ref_middle rsource {*}$rs_y $x1 [expr {$rs_dummy_left - 1.0}]
    bias_strap ref_middle pbias {*}$pb_y [expr {$nmos_x - 1.0}] $startup_end
    foreach island {ref_left ref_right} {
        lassign $bias_island($island,active) x1 y1 x2 y2
        bias_strap $island nbias {*}$nb_y
        bias_paint metal2 $x1 [lindex $nb_y 0] $x2 [lindex $bus_n 1]
    }
    bias_strap startup kick [expr {$nmos_y + 0.15}] [expr {$nmos_y + $sw / 2.0 - 0.15}] "" [expr {$startup_end + 1.2}]
    bias_strap startup pbias [expr {$nmos_y + $sw / 2.0 + 0.1}] [expr {$nmos_y + $sw - 0.15}]

    # nbias gate bus, reaching back to the M2 drains and on to the M6 gate
    bias_gate_bus ref_left nbias {*}$bus_n [expr {$nmos_x - 1.0}] [expr {$m6_gate + 0.4}]
    bias_gate_bus ref_middle nbias {*}$bus_n
    bias_gate_bus ref_right nbias {*}$bus_n
    bias_paint metal1 [expr {$m6_gate - 0.3}] $startup_bar [expr {$m6_gate + 0.3}] [expr {$nmos_top + 1.3}]
    bias_via 1 [expr {$m6_gate - 0.3}] [expr {$nmos_top + 0.4}] [expr {$m6_gate + 0.3}] [expr {$nmos_top + 1.3}]

    # rsource dips under the head of the left dummy to reach Rs
    lassign $rs_y rs_y1 rs_y2
    bias_paint metal2 [expr {$rs_dummy_left - 1.8}] [expr {$rs_y1 - 0.8}] [expr {$rs_x + 0.5}] $rs_y1
    bias_paint metal2 [expr {$rs_x - 0.5}] [expr {$rs_y1 - 0.8}] [expr {$rs_x + 0.5}] $rs_y2

    # vss bus over the substrate tie, broken under Rs and its dummies
    set tie_y [expr {$nmos_y - 1.6}]
    foreach x1 [list [expr {$nmos_x - 1.0}] [expr {$rs_dummy_right + 1.0}]] \
        x2 [list [expr {$rs_dummy_left - 1.0}] [expr {$vss_x + 1.0}]] {
        bias_paint ptap $x1 $tie_y $x2 [expr {$tie_y + 0.8}]
        bias_paint ptapc [expr {$x1 + 0.1}] [expr {$tie_y + 0.1}] [expr {$x2 - 0.1}] [expr {$tie_y + 0.7}]
    }
    bias_paint metal1 [expr {$nmos_x - 1.0}] [expr {$tie_y - 0.4}] [expr {$vss_x + 2.0}] [expr {$nmos_y - 0.4}]
    foreach island {ref_left ref_right startup} {
        bias_rail $island vss [expr {$nmos_y - 0.6}]
    }

    # lower heads of the Rs dummies down to the bus
    foreach x [list $rs_dummy_left $rs_dummy_right] {
        bias_paint metal1 [expr {$x - 0.3}] [expr {$nmos_y - 0.4}] [expr {$x + 0.3}] $rs_bottom
    }

    # --------------------------------------------------------------------------
    # Start-up wiring
    # --------------------------------------------------------------------------
    # M5 gate up to the vss rail
    bias_paint metal1 [expr {$m5_source + 0.5}] [expr {$m5_top + 0.115}] [expr {$m5_source + 1.5}] [expr {$m5_top + 0.9}]
    bias_stack [expr {$m5_source + 0.6}] [expr {$m5_top + 0.4}] [expr {$m5_source + 1.4}] [expr {$m5_top + 0.8}] 1 2
    bias_paint metal2 [expr {$m5_source + 0.6}] [expr {$m5_top + 0.4}] [expr {$m5_source + 1.4}] [expr {$rail_y + 0.5}]

    # M5 drain along the kick line
    bias_paint via1 [expr {$m5_drain - 0.1}] [expr {$row_b + 0.13}] [expr {$m5_drain + 0.1}] [expr {$m5_top - 0.13}]
    bias_paint metal2 [expr {$m5_drain - 0.3}] $row_b [expr {$m5_drain + 0.3}] [expr {$kick_y + 0.6}]
    bias_paint metal2 [expr {$m5_drain - 0.3}] $kick_y [expr {$startup_end + 1.2}] [expr {$kick_y + 0.6}]

    # M7 gate and M6 drain up to it
    bias_paint metal1 [expr {$m7_gate - 0.3}] $startup_bar [expr {$m7_gate + 0.3}] [expr {$nmos_top + 2.3}]
    bias_stack [expr {$m7_gate - 0.2}] [expr {$nmos_top + 1.8}] [expr {$m7_gate + 0.2}] [expr {$nmos_top + 2.2}] 1 2
    bias_paint metal2 [expr {$m7_gate - 0.3}] [expr {$nmos_top + 1.75}] [expr {$m7_gate + 0.3}] [expr {$kick_y + 0.6}]
    bias_paint metal3 [expr {$startup_end + 0.2}] [expr {$nmos_y + 0.15}] [expr {$startup_end + 1.2}] [expr {$kick_y + 0.6}]
    bias_via 2 [expr {$startup_end + 0.2}] [expr {$nmos_y + 0.15}] [expr {$startup_end + 1.2}] [expr {$nmos_y + $sw / 2.0 - 0.15}]
    bias_via 2 [expr {$startup_end + 0.2}] $kick_y [expr {$startup_end + 1.2}] [expr {$kick_y + 0.6}]

    # --------------------------------------------------------------------------
    # vss rail under the replicas, with a substrate tie
    # --------------------------------------------------------------------------
    # The Rs dummies are left out of the centre, so the replicas and the vss and
    # vb2 pads stay at the x that fretap_core.tcl straps to
    set centre [expr {round($width - 2 * $rs_pitch) / 2.0}]
    bias_paint ptap $vdd_left [expr {$rail_y + 0.4}] [expr {$width - 0.5}] [expr {$rail_y + 1.2}]
    bias_paint ptapc [expr {$vdd_left + 0.1}] [expr {$rail_y + 0.5}] [expr {$width - 0.6}] [expr {$rail_y + 1.1}]
    bias_paint {metal1 metal2} $vdd_left $rail_y $width [expr {$rail_y + 1.6}]
    bias_via 1 $vdd_left $rail_y $width [expr {$rail_y + 1.6}]
    bias_paint metal2 [expr {$centre - 2.0}] $rail_y [expr {$centre + 2.0}] $height

    # down the right edge to the reference, picking up the tops of Rs and its dummies
    bias_paint metal2 $vss_x [expr {$tie_y - 0.4}] [expr {$vss_x + 2.0}] [expr {$rail_y + 1.6}]
    bias_via 1 $vss_x [expr {$tie_y - 0.4}] [expr {$vss_x + 2.0}] [expr {$nmos_y - 0.4}]
    bias_paint metal1 [expr {$rs_dummy_left - 0.48}] [expr {$rs_top - 0.15}] [expr {$vss_x + 2.0}] [expr {$rs_top + 0.15}]
    bias_paint via1 [expr {$vss_x + 0.1}] [expr {$rs_top - 0.1}] [expr {$vss_x + 1.9}] [expr {$rs_top + 0.1}]

    # --------------------------------------------------------------------------
    # Replicas and their resistors
    # --------------------------------------------------------------------------
    set q1_x [expr {$centre - 12.0}]
    set q2_x [expr {$centre + 12.0}]
    getcell npn13G2_nx1 child 0 0 parent [bias_um $q1_x] [bias_um $q_y]
    getcell npn13G2_nx1 child 0 0 parent [bias_um $q2_x] [bias_um $q_y]

    # collectors on Metal1 and Metal2 up to the vb1 and vb2 routes. Metal1 is
    # drawn wider than the collector bar, so that the replica current stays
    # under 1 mA/um where Metal1 alone carries it.
    foreach x [list $q1_x $q2_x] {
        bias_paint metal1 [expr {$x - 1.2}] [expr {$q_y + 1.01}] [expr {$x + 1.2}] [expr {$route_y + 2.0}]
        bias_paint metal2 [expr {$x - 0.925}] [expr {$q_y + 1.3}] [expr {$x + 0.925}] [expr {$route_y + 2.0}]
        bias_paint via1 [expr {$x - 0.8}] [expr {$q_y + 1.4}] [expr {$x + 0.8}] [expr {$route_y + 1.4}]
        bias_paint via2 [expr {$x - 0.8}] [expr {$route_y + 0.1}] [expr {$x + 0.8}] [expr {$route_y + 1.4}]
    }
    bias_paint metal3 $vb1_x $route_y [expr {$q1_x + 0.925}] [expr {$route_y + 2.0}]
    bias_paint metal3 [expr {$q2_x - 0.925}] $route_y $vb2_end [expr {$route_y + 2.0}]
    bias_paint metal2 [expr {$q2_x - 1.5}] [expr {$route_y + 0.5}] [expr {$q2_x + 1.5}] $height

    # emitter strips either side of the vss column, lower heads on the rail.
    # Metal1 and Metal2 keep the strip's width from head to rail and emitter.
    foreach q_x [list $q1_x $q2_x] x [list [expr {$centre - 5.0}] [expr {$centre + 5.0}]] device {re1 re2} {
        set strip_w $bias_size(${device}_w)
        set edge [expr {$strip_w / 2.0 - 0.07}]
        lassign [bias_strip res_${device}r rsil $strip_w $bias_size(${device}_l) $x $re_y] bottom top
        bias_paint metal1 [expr {$x - $edge}] [expr {$rail_y + 1.0}] [expr {$x + $edge}] $bottom
        bias_paint metal2 [expr {min($x, $centre) - $edge}] $rail_y [expr {max($x, $centre) + $edge}] $bottom
        bias_paint metal2 [expr {min($x, $q_x) - 0.43}] [expr {$q_y - 0.785}] [expr {max($x, $q_x) + 0.43}] [expr {$q_y + 0.77}]
        bias_paint metal2 [expr {$x - $edge}] [expr {min($top, $q_y) - 0.145}] [expr {$x + $edge}] [expr {max($top, $q_y) + 0.145}]
    }

    # Base chains hang from the base row, or stand on it when their count is
    # odd, so that the free head of the first strip meets the base
    set base_y [expr {$q_y - 1.14}]
    foreach chain {rb1 rb2} {
        set chain_span [bias_span rppd $bias_size(${chain}_l)]
        set low($chain) [expr {$base_y - ($bias_size(${chain}_n) % 2 ? 0.0 : $chain_span)}]
        set high($chain) [expr {$low($chain) + $chain_span}]
    }

    # Rb1r to the left, with Rline beyond its far strip
    set rb1_x [expr {$q1_x - 4.85 - $bias_size(rb1_w) / 2.0}]
    set rb1_step [expr {-($bias_size(rb1_w) + 1.0)}]
    bias_chain res_rline rppd $bias_size(rb1_w) $bias_size(rb1_l) $bias_size(rb1_n) $rb1_x $rb1_step $low(rb1)
    set rb1_first [expr {$rb1_x + ($bias_size(rb1_n) - 1) * $rb1_step}]
    set line_x [expr {$rb1_first + $rb1_step}]
    bias_strip res_rline rppd $bias_size(rb1_w) $bias_size(rb1_l) $line_x $low(rb1)
    bias_paint metal1 $line_x [expr {$high(rb1) - 0.105}] $rb1_first [expr {$high(rb1) + 0.105}]
    bias_paint metal1 [expr {$q1_x - 0.975}] [expr {$q_y - 1.26}] $rb1_x [expr {$q_y - 1.02}]
    bias_head $rb1_x $bias_size(rb1_w) $base_y

    # Rb2r to the right
    set rb2_x [expr {$q2_x + 4.85 + $bias_size(rb2_w) / 2.0}]
    set rb2_step [expr {$bias_size(rb2_w) + 1.0}]
    bias_chain res_rb2r rppd $bias_size(rb2_w) $bias_size(rb2_l) $bias_size(rb2_n) $rb2_x $rb2_step $low(rb2)
    set rb2_first [expr {$rb2_x + ($bias_size(rb2_n) - 1) * $rb2_step}]
    bias_paint metal1 $rb2_x [expr {$q_y - 1.26}] [expr {$q2_x + 0.975}] [expr {$q_y - 1.02}]
    bias_head $rb2_x $bias_size(rb2_w) $base_y

    # chain ends up to vb1 and vb2
    foreach x [list [expr {($line_x + $rb1_first) / 2.0}] $rb2_first] y [list $high(rb1) $high(rb2)] {
        bias_paint metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$route_y + 1.0}]
        bias_stack [expr {$x - 0.2}] [expr {$route_y + 0.1}] [expr {$x + 0.2}] [expr {$route_y + 0.9}] 1 3
    }

    # The vb2 route stops short of the vdd feed's Metal3, so Rb2r's far end is
    # brought back to Q2r's collector on Metal2
    bias_paint metal2 $q2_x [expr {$route_y + 0.1}] [expr {$rb2_first + 0.2}] [expr {$route_y + 0.9}]

    # Rline's far end out to the left edge
    bias_paint metal2 0 [expr {$low(rb1) - 0.3}] [expr {$line_x + 0.43}] [expr {$low(rb1) + 0.3}]

    # --------------------------------------------------------------------------
    # MIM capacitors over the mirror
    # --------------------------------------------------------------------------
    # The bottom plates share one vss plane on Metal5. The top plates are on
    # TopMetal1, vb1 for the left group and vb2 for the right.
    set cap_w $bias_size(cap_w)
    set cap_l $bias_size(cap_l)
    set cap_pitch [expr {$cap_w + 2.0}]
    set cap_count [expr {2 * $bias_size(cap_n)}]
    set cap_y [expr {$height / 2.0}]
    set cap_x [expr {($mirror_x + $mirror_end - ($cap_count - 1) * $cap_pitch) / 2.0}]
    for {set k 0} {$k < $cap_count} {incr k} {
        bias_place cap_cmim [list w $cap_w l $cap_l] [expr {$cap_x + $k * $cap_pitch}] $cap_y
    }
    set mim_left [expr {$cap_x - $cap_w / 2.0}]
    set mim_right [expr {$mim_left + ($cap_count - 1) * $cap_pitch + $cap_w}]
    set mim_bottom [expr {$cap_y - $cap_l / 2.0}]
    set mim_top [expr {$cap_y + $cap_l / 2.0}]
    set split_x [expr {$cap_x + ($bias_size(cap_n) - 0.5) * $cap_pitch}]
    bias_paint metal5 [expr {$mim_left - 0.6}] [expr {$mim_bottom - 0.6}] [expr {$mim_right + 0.6}] [expr {$mim_top + 0.6}]
    bias_paint metal6 $mim_left $mim_bottom [expr {$split_x - 1.0}] $mim_top
    bias_paint metal6 [expr {$split_x + 1.0}] $mim_bottom $mim_right $mim_top

    # top plates out to the vb1 and vb2 columns
    bias_paint metal6 [expr {$vb1_x - 1.0}] [expr {$cap_y - 3.0}] [expr {$mim_left + 1.0}] [expr {$cap_y + 3.0}]
    bias_paint metal6 [expr {$mim_right - 1.0}] [expr {$cap_y - 3.0}] [expr {$vb2_end + 0.5}] [expr {$cap_y + 3.0}]
    foreach x [list $vb1_x $vb2_x] {
        bias_stack [expr {$x + 0.2}] [expr {$cap_y - 2.0}] [expr {$x + 2.8}] [expr {$cap_y + 2.0}] 3 6
    }

    # plane down to the vss rail
    for {set x [expr {$mim_left + 4.0}]} {$x < $mim_right - 6.0} {set x [expr {$x + 40.0}]} {
        bias_stack $x [expr {$rail_y + 0.2}] [expr {$x + 2.0}] [expr {$rail_y + 1.4}] 2 5
    }

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    bias_port vb1 metal3 $vb1_x [expr {$route_y - 4.0}] [expr {$vb1_x + 3.0}] [expr {$route_y - 2.0}]
    bias_port vb2 metal2 [expr {$q2_x - 1.5}] $pad_y [expr {$q2_x + 1.5}] $height
    bias_port vline metal2 0 [expr {$low(rb1) - 0.3}] 1.0 [expr {$low(rb1) + 0.3}]
    bias_port vdd metal2 $vdd_left $pad_y [expr {$vdd_left + 4.0}] $height
    bias_port vdd metal2 $vdd_right $pad_y [expr {$vdd_right + 4.0}] $height
    bias_port vss metal2 [expr {$centre - 2.0}] $pad_y [expr {$centre + 2.0}] $height
}
