# ------------------------------------------------------------------------------
# bias_common.tcl    Bias sizes, frame and drawing procedures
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
proc bias_island_width {nf l} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

proc bias_mos {island device w l nets gates x y side} {
    global bias_island
    set nf [llength $gates]
    set pitch [expr {$l + 0.38}]
    set width [bias_island_width $nf $l]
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
# Bias frame
# ------------------------------------------------------------------------------
# The reference and the replica are drawn in one frame, with the M8 and M9 rows
# on the left, M1 and M2 and the reference on the right and the replicas above
# the vss rail. Placed at the same point, their shared buses (vdd, pbias and
# the vss rail) meet at x reference_x. The levels and columns of both cells are
# left in bias_frame.
proc bias_frame {} {
    global bias_size bias_frame
    array unset bias_frame
    set w     $bias_size(mirror_w)
    set l     $bias_size(mirror_l)
    set rl    $bias_size(reference_l)
    set rw    $bias_size(reference_w)
    set dummy $bias_size(mirror_dummy)

    # Levels
    set row_a     1.5
    set bus_y     [expr {$row_a + $w + 2.0}]
    set row_b     [expr {$bus_y + 2.0}]
    set row_b_top [expr {$row_b + $w}]
    set rail_y    [expr {$row_b_top + 2.4}]
    set span      [expr {max([bias_span rppd $bias_size(rb1_l)], [bias_span rppd $bias_size(rb2_l)])}]
    set re_span   [expr {max([bias_span rsil $bias_size(re1_l)], [bias_span rsil $bias_size(re2_l)])}]

    # the emitter strips stand on the rail and end 0.8 um under the top edge
    set q_y       [expr {$rail_y + max(5.8, $span + 3.4, 2.5 + $re_span + 0.8 - 6.8)}]
    set height    [expr {$q_y + 6.8}]
    set nmos_y    [expr {$row_a + 0.5}]
    set nmos_top  [expr {$nmos_y + $rw}]

    array set bias_frame [list \
        row_a     $row_a \
        bus_y     $bus_y \
        row_b     $row_b \
        row_b_top $row_b_top \
        rail_y    $rail_y \
        re_y      [expr {$rail_y + 2.5}] \
        q_y       $q_y \
        height    $height \
        route_y   [expr {$height - 3.2}] \
        pad_y     [expr {$height - 1.5}] \
        nmos_y    $nmos_y \
        nmos_top  $nmos_top \
        bus_a     [list [expr {$row_a - 1.4}] [expr {$row_a - 0.115}]] \
        bus_b     [list [expr {$row_b_top + 0.115}] [expr {$row_b_top + 1.4}]] \
        bus_n     [list [expr {$nmos_top + 0.115}] [expr {$nmos_top + 1.4}]]]

    # Columns, left to right
    set vdd_left 1.0
    set mirror_x 12.0
    set units [expr {($bias_size(m8_nf) + $bias_size(m9_nf)) / 2}]
    set row_units [expr {($units + 1) / 2}]
    set mirror_end [expr {$mirror_x + [bias_island_width [expr {2 * ($dummy + $row_units)}] $l]}]
    set vb2_x      [expr {$mirror_end + 1.6}]
    set vdd_right  [expr {$vb2_x + 4.0}]
    set pair_x     [expr {$vdd_right + 5.5}]

    # reference extent: M1 and M2, M4 either side of M3, Rs and its dummies, M6 and M7
    set pair_nf    [expr {2 * $dummy + $bias_size(m1_nf) + $bias_size(m2_nf)}]
    set pair_end   [expr {$pair_x + [bias_island_width $pair_nf $l]}]
    set m4_island  [bias_island_width [expr {1 + $bias_size(m4_nf) / 2}] $rl]
    set m3_island  [bias_island_width $bias_size(m3_nf) $rl]
    set ref_end    [expr {$pair_end + 5.0 + 2 * $m4_island + $m3_island + 2.0}]
    set rs_pitch   [expr {$bias_size(rs_w) + 1.0}]
    set startup_x  [expr {$ref_end + 2.0 + 2 * $rs_pitch + 2.5}]
    set width      [expr {$startup_x + [bias_island_width 2 $bias_size(startup_l)] + 5.5}]

    array set bias_frame [list \
        vdd_left    $vdd_left \
        pbias_x     6.0 \
        vb1_x       8.0 \
        mirror_x    $mirror_x \
        mirror_end  $mirror_end \
        vb2_x       $vb2_x \
        vb2_end     [expr {$vb2_x + 3.0}] \
        vdd_right   $vdd_right \
        reference_x [expr {$vdd_right + 4.0}] \
        pair_x      $pair_x \
        pair_end    $pair_end \
        width       $width]

    # The Rs dummies are left out of the centre, so that the replicas and the
    # vss and vb2 pads stay at the x that the cores strap to
    set centre [expr {round($width - 2 * $rs_pitch) / 2.0}]
    set bias_frame(centre) $centre
    set bias_frame(q1_x)   [expr {$centre - 12.0}]
    set bias_frame(q2_x)   [expr {$centre + 12.0}]
}
