# ------------------------------------------------------------------------------
# reference.tcl    Constant-gm reference and its start-up
# ------------------------------------------------------------------------------
# Sizes, frame and drawing procedures are bias_common.tcl's, sourced first

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------
# Draws the reference as cell name in the bias frame, and leaves that cell
# loaded. Its vdd and pbias buses and its vss rail start at reference_x, where
# the replica's end.
proc reference_draw {name} {
    global bias_size bias_island bias_frame
    foreach key {m1_nf m2_nf m3_nf m4_nf} {
        if {$bias_size($key) % 2} {
            error "reference_draw: $key must be even"
        }
    }
    array unset bias_island
    bias_frame
    foreach {key value} [array get bias_frame] {
        set $key $value
    }
    load $name

    set w $bias_size(mirror_w)
    set l $bias_size(mirror_l)
    set dummy $bias_size(mirror_dummy)
    set half [expr {$w / 2.0}]
    set rw $bias_size(reference_w)
    set sw $bias_size(startup_w)
    set bus_end [expr {$pair_end + 0.5}]

    # reference straps: rsource, pbias, nbias
    set track [expr {($rw - 0.25) / 3.0}]
    foreach k {0 1 2} net {rs pb nb} {
        set y1 [expr {$nmos_y + 0.25 + $k * $track}]
        set ${net}_y [list $y1 [expr {$y1 + $track - 0.4}]]
    }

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
    # Cuts start 0.3 um past reference_x, so that they keep their spacing from
    # the replica's
    set cut_start [expr {$reference_x + 0.3}]
    bias_paint nwell $reference_x [expr {$row_a - 0.31}] [expr {$pair_end + 0.31}] [expr {$row_b_top + 0.31}]
    bias_paint ntap $reference_x [expr {$bus_y - 1.2}] $pair_end [expr {$bus_y + 1.2}]
    bias_paint ntapc $cut_start [expr {$bus_y - 1.1}] [expr {$pair_end - 0.1}] [expr {$bus_y + 1.1}]
    bias_paint {metal1 metal2 metal3} $reference_x [expr {$bus_y - 1.7}] $bus_end [expr {$bus_y + 1.7}]
    bias_via 1 $cut_start [expr {$bus_y - 1.6}] $pair_end [expr {$bus_y + 1.6}]
    bias_via 2 $cut_start [expr {$bus_y - 1.6}] $bus_end [expr {$bus_y + 1.6}]
    bias_rail pair vdd [expr {$bus_y - 1.0}]
    bias_rail m5 vdd [expr {$bus_y + 1.0}]

    # --------------------------------------------------------------------------
    # pbias
    # --------------------------------------------------------------------------
    bias_gate_bus pair pbias {*}$bus_a $reference_x $bus_end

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
    if {abs($startup_end + 5.5 - $width) > 0.001} {
        error "reference_draw: M7 ends at [format %.3f $startup_end], not 5.5 um inside the frame's width [format %.3f $width]"
    }
    set m6_gate [bias_gate_x startup 0]
    set m7_gate [bias_gate_x startup 1]
    set startup_bar [lindex $bias_island(startup,bar) 0]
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
    # vss rail, with a substrate tie
    # --------------------------------------------------------------------------
    bias_paint ptap $reference_x [expr {$rail_y + 0.4}] [expr {$width - 0.5}] [expr {$rail_y + 1.2}]
    bias_paint ptapc $cut_start [expr {$rail_y + 0.5}] [expr {$width - 0.6}] [expr {$rail_y + 1.1}]
    bias_paint {metal1 metal2} $reference_x $rail_y $width [expr {$rail_y + 1.6}]
    bias_via 1 $cut_start $rail_y $width [expr {$rail_y + 1.6}]

    # down the right edge to the reference, picking up the tops of Rs and its dummies
    bias_paint metal2 $vss_x [expr {$tie_y - 0.4}] [expr {$vss_x + 2.0}] [expr {$rail_y + 1.6}]
    bias_via 1 $vss_x [expr {$tie_y - 0.4}] [expr {$vss_x + 2.0}] [expr {$nmos_y - 0.4}]
    bias_paint metal1 [expr {$rs_dummy_left - 0.48}] [expr {$rs_top - 0.15}] [expr {$vss_x + 2.0}] [expr {$rs_top + 0.15}]
    bias_paint via1 [expr {$vss_x + 0.1}] [expr {$rs_top - 0.1}] [expr {$vss_x + 1.9}] [expr {$rs_top + 0.1}]

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    bias_port pbias metal2 $reference_x [lindex $bus_a 0] [expr {$reference_x + 1.0}] [lindex $bus_a 1]
    bias_port vdd metal2 $reference_x [expr {$bus_y - 1.7}] [expr {$reference_x + 1.0}] [expr {$bus_y + 1.7}]
    bias_port vss metal2 $vss_x $rail_y [expr {$vss_x + 2.0}] [expr {$rail_y + 1.6}]
    select clear
}
