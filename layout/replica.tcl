# ------------------------------------------------------------------------------
# replica.tcl    Replica feeds, Q1r and Q2r, and their bypass
# ------------------------------------------------------------------------------
# Sizes, frame and drawing procedures are bias_common.tcl's, sourced first

# ------------------------------------------------------------------------------
# Base chains
# ------------------------------------------------------------------------------
# x of a chain's first strip, at the base, the step to the next strip and the
# y of the strips' lower and upper heads. Rb1r runs left of Q1r and Rb2r right
# of Q2r. A chain hangs from the base row, or stands on it when its count is
# odd, so that the free head of its first strip meets the base.
proc replica_chain {chain} {
    global bias_size bias_frame
    set w      $bias_size(${chain}_w)
    set span   [bias_span rppd $bias_size(${chain}_l)]
    set base_y [expr {$bias_frame(q_y) - 1.14}]
    set low    [expr {$base_y - ($bias_size(${chain}_n) % 2 ? 0.0 : $span)}]
    if {$chain eq "rb1"} {
        set x    [expr {$bias_frame(q1_x) - 4.85 - $w / 2.0}]
        set step [expr {-($w + 1.0)}]
    } else {
        set x    [expr {$bias_frame(q2_x) + 4.85 + $w / 2.0}]
        set step [expr {$w + 1.0}]
    }
    return [list $x $step $low [expr {$low + $span}]]
}

# Boxes in the bias frame on the replica's inner nets, as {net layer x1 y1 x2
# y2}: the Metal2 from each emitter to its strip and the Metal1 from each
# base to its chain
proc replica_probes {} {
    global bias_frame
    set q_y $bias_frame(q_y)
    set probes {}
    foreach net {e1r e2r} q_x [list $bias_frame(q1_x) $bias_frame(q2_x)] \
        strip_x [list [expr {$bias_frame(centre) - 5.0}] [expr {$bias_frame(centre) + 5.0}]] {
        set x [expr {($q_x + $strip_x) / 2.0}]
        lappend probes [list $net metal2 [expr {$x - 0.25}] [expr {$q_y - 0.25}] \
            [expr {$x + 0.25}] [expr {$q_y + 0.25}]]
    }
    foreach net {b1r b2r} chain {rb1 rb2} q_x [list [expr {$bias_frame(q1_x) - 0.975}] \
        [expr {$bias_frame(q2_x) + 0.975}]] {
        set x [expr {($q_x + [lindex [replica_chain $chain] 0]) / 2.0}]
        lappend probes [list $net metal1 [expr {$x - 0.25}] [expr {$q_y - 1.26}] \
            [expr {$x + 0.25}] [expr {$q_y - 1.02}]]
    }
    return $probes
}

# ------------------------------------------------------------------------------
# Replica
# ------------------------------------------------------------------------------
# Draws the replica as cell name in the bias frame, and leaves that cell
# loaded. Its vdd and pbias buses and its vss rail end at reference_x, where
# the reference's begin.
proc replica_draw {name {npn_gds ""}} {
    global bias_size bias_npn_gds bias_island bias_frame
    foreach key {m8_nf m9_nf} {
        if {$bias_size($key) % 2} {
            error "replica_draw: $key must be even"
        }
    }
    array unset bias_island
    bias_frame
    foreach {key value} [array get bias_frame] {
        set $key $value
    }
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
        if {[lindex $bias_island(mirror_$row,active) 2] > $mirror_end + 0.001} {
            error "replica_draw: row $row ends past the frame's mirror_end"
        }
    }

    # drains: vb1 away from the vdd bus, vb2 next to it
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
    # vdd bus between the rows, over the well tie
    # --------------------------------------------------------------------------
    # Cuts stop 0.3 um short of reference_x, so that they keep their spacing
    # from the reference's. The well runs 0.31 um past the tie's end, so that
    # a replica with no reference beside it still encloses its tie (NW.e).
    set cut_end [expr {$reference_x - 0.3}]
    bias_paint nwell [expr {$mirror_x - 0.31}] [expr {$row_a - 0.31}] [expr {$reference_x + 0.31}] [expr {$row_b_top + 0.31}]
    bias_paint ntap $mirror_x [expr {$bus_y - 1.2}] $reference_x [expr {$bus_y + 1.2}]
    bias_paint ntapc [expr {$mirror_x + 0.1}] [expr {$bus_y - 1.1}] $cut_end [expr {$bus_y + 1.1}]
    bias_paint {metal1 metal2} $vdd_left [expr {$bus_y - 1.7}] $reference_x [expr {$bus_y + 1.7}]
    bias_via 1 $mirror_x [expr {$bus_y - 1.6}] $cut_end [expr {$bus_y + 1.6}]
    bias_paint metal3 $mirror_x [expr {$bus_y - 1.7}] [expr {$vb2_x - 0.6}] [expr {$bus_y + 1.7}]
    bias_via 2 $mirror_x [expr {$bus_y - 1.6}] [expr {$vb2_x - 0.6}] [expr {$bus_y + 1.6}]
    bias_rail mirror_a vdd [expr {$bus_y - 1.0}]
    bias_rail mirror_b vdd [expr {$bus_y + 1.0}]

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
    bias_gate_bus mirror_a pbias {*}$bus_a $pbias_x $reference_x
    bias_gate_bus mirror_b pbias {*}$bus_b $pbias_x [expr {$mirror_end + 0.5}]
    bias_paint metal3 $pbias_x [lindex $bus_a 0] [expr {$pbias_x + 1.0}] [lindex $bus_b 1]
    bias_via 2 $pbias_x [lindex $bus_a 0] [expr {$pbias_x + 1.0}] [lindex $bus_a 1]
    bias_via 2 $pbias_x [lindex $bus_b 0] [expr {$pbias_x + 1.0}] [lindex $bus_b 1]

    # --------------------------------------------------------------------------
    # vss rail under the replicas, with a substrate tie
    # --------------------------------------------------------------------------
    bias_paint ptap $vdd_left [expr {$rail_y + 0.4}] $reference_x [expr {$rail_y + 1.2}]
    bias_paint ptapc [expr {$vdd_left + 0.1}] [expr {$rail_y + 0.5}] $cut_end [expr {$rail_y + 1.1}]
    bias_paint {metal1 metal2} $vdd_left $rail_y $reference_x [expr {$rail_y + 1.6}]
    bias_via 1 $vdd_left $rail_y $cut_end [expr {$rail_y + 1.6}]
    bias_paint metal2 [expr {$centre - 2.0}] $rail_y [expr {$centre + 2.0}] $height

    # --------------------------------------------------------------------------
    # Replicas and their resistors
    # --------------------------------------------------------------------------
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

    # Rb1r to the left. Its far end is tapped to vb1 half a step beyond the
    # last strip, where Rline's upper head meets it in the core.
    set base_y [expr {$q_y - 1.14}]
    lassign [replica_chain rb1] rb1_x rb1_step low high
    bias_chain res_rline rppd $bias_size(rb1_w) $bias_size(rb1_l) $bias_size(rb1_n) $rb1_x $rb1_step $low
    set rb1_first [expr {$rb1_x + ($bias_size(rb1_n) - 1) * $rb1_step}]
    set vb1_tap [expr {$rb1_first + $rb1_step / 2.0}]
    bias_paint metal1 [expr {$vb1_tap - 0.3}] [expr {$high - 0.105}] $rb1_first [expr {$high + 0.105}]
    bias_paint metal1 [expr {$q1_x - 0.975}] [expr {$q_y - 1.26}] $rb1_x [expr {$q_y - 1.02}]
    bias_head $rb1_x $bias_size(rb1_w) $base_y
    set taps [list [list $vb1_tap $high]]

    # Rb2r to the right
    lassign [replica_chain rb2] rb2_x rb2_step low high
    bias_chain res_rb2r rppd $bias_size(rb2_w) $bias_size(rb2_l) $bias_size(rb2_n) $rb2_x $rb2_step $low
    set rb2_first [expr {$rb2_x + ($bias_size(rb2_n) - 1) * $rb2_step}]
    bias_paint metal1 $rb2_x [expr {$q_y - 1.26}] [expr {$q2_x + 0.975}] [expr {$q_y - 1.02}]
    bias_head $rb2_x $bias_size(rb2_w) $base_y
    lappend taps [list $rb2_first $high]

    # chain ends up to vb1 and vb2
    foreach tap $taps {
        lassign $tap x y
        bias_paint metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$route_y + 1.0}]
        bias_stack [expr {$x - 0.2}] [expr {$route_y + 0.1}] [expr {$x + 0.2}] [expr {$route_y + 0.9}] 1 3
    }

    # The vb2 route stops short of the vdd feed's Metal3, so Rb2r's far end is
    # brought back to Q2r's collector on Metal2
    bias_paint metal2 $q2_x [expr {$route_y + 0.1}] [expr {$rb2_first + 0.2}] [expr {$route_y + 0.9}]

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    bias_port pbias metal3 $pbias_x [lindex $bus_a 0] [expr {$pbias_x + 1.0}] [lindex $bus_b 1]
    bias_port vb1 metal3 $vb1_x [expr {$route_y - 4.0}] [expr {$vb1_x + 3.0}] [expr {$route_y - 2.0}]
    bias_port vb2 metal2 [expr {$q2_x - 1.5}] $pad_y [expr {$q2_x + 1.5}] $height
    bias_port vdd metal2 $vdd_left $pad_y [expr {$vdd_left + 4.0}] $height
    bias_port vdd metal2 $vdd_right $pad_y [expr {$vdd_right + 4.0}] $height
    bias_port vss metal2 [expr {$centre - 2.0}] $pad_y [expr {$centre + 2.0}] $height
    select clear
}

# ------------------------------------------------------------------------------
# Bypass and Rline
# ------------------------------------------------------------------------------
# Draws the vb1 and vb2 bypass MIMs and Rline as cell name in the bias frame,
# to be placed with a replica. The cell is the layout's own and has no
# subcircuit: the core's netlist holds these devices.
proc bias_bypass_draw {name} {
    global bias_size bias_frame
    bias_frame
    foreach {key value} [array get bias_frame] {
        set $key $value
    }
    load $name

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

    # top plates out to the replica's vb1 and vb2 columns
    bias_paint metal6 [expr {$vb1_x - 1.0}] [expr {$cap_y - 3.0}] [expr {$mim_left + 1.0}] [expr {$cap_y + 3.0}]
    bias_paint metal6 [expr {$mim_right - 1.0}] [expr {$cap_y - 3.0}] [expr {$vb2_end + 0.5}] [expr {$cap_y + 3.0}]
    foreach x [list $vb1_x $vb2_x] {
        bias_stack [expr {$x + 0.2}] [expr {$cap_y - 2.0}] [expr {$x + 2.8}] [expr {$cap_y + 2.0}] 3 6
    }

    # plane down to the replica's vss rail
    for {set x [expr {$mim_left + 4.0}]} {$x < $mim_right - 6.0} {set x [expr {$x + 40.0}]} {
        bias_stack $x [expr {$rail_y + 0.2}] [expr {$x + 2.0}] [expr {$rail_y + 1.4}] 2 5
    }

    # --------------------------------------------------------------------------
    # Rline beyond the far strip of Rb1r
    # --------------------------------------------------------------------------
    # Its upper head joins the replica's vb1 tap, and its lower head runs out
    # to the frame's left edge on Metal2 (vline)
    lassign [replica_chain rb1] rb1_x rb1_step low high
    set rb1_first [expr {$rb1_x + ($bias_size(rb1_n) - 1) * $rb1_step}]
    set line_x [expr {$rb1_first + $rb1_step}]
    bias_strip res_rline rppd $bias_size(rb1_w) $bias_size(rb1_l) $line_x $low
    bias_paint metal1 $line_x [expr {$high - 0.105}] [expr {$rb1_first + $rb1_step / 2.0}] [expr {$high + 0.105}]
    bias_paint metal2 0 [expr {$low - 0.3}] [expr {$line_x + 0.43}] [expr {$low + 0.3}]
    bias_port vline metal2 0 [expr {$low - 0.3}] 1.0 [expr {$low + 0.3}]
    select clear
}
