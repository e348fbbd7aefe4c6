# ------------------------------------------------------------------------------
# decap.tcl    Supply decoupling block layout
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# One sg13_lv_nmos of nf fingers, each finger_w wide, as in cells/decap.sch
array set decap_size {
    finger_w    34.7
    l           4.5
    nf          5
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Grid rounding and painting are bias.tcl's, which is sourced first

# Metals from level from to level to over one box, with every via between
proc decap_stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        bias_paint metal$level $x1 $y1 $x2 $y2
        if {$level < $to} {
            bias_paint via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
                [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        }
    }
}

proc decap_port {name layer x1 y1 x2 y2} {
    box [bias_um $x1] [bias_um $y1] [bias_um $x2] [bias_um $y2]
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------------------
# Decap block
# ------------------------------------------------------------------------------
# Draws the block as cell name over the outline width x height, with its lower
# left corner at 0 0. vdd is on bars along the bottom and top edges, Metal1 on
# the gate contacts and Metal2 to Metal5 over the whole width, so blocks placed
# side by side join their bars. vss is a plate on Metal2 to Metal5 over the
# active, 0.8 um in from the left and right edges, whose corners are left in
# decap_plate for the level above.
proc decap_draw {name width height} {
    global decap_size decap_plate
    set w  $decap_size(finger_w)
    set l  $decap_size(l)
    set nf $decap_size(nf)

    # The kit generator leaves 0.38 um between gates and 0.34 um at the ends
    set pitch    [expr {$l + 0.38}]
    set active_w [expr {$nf * $pitch + 0.3}]
    set x0       [expr {($width - $active_w) / 2.0}]
    set y0       [expr {($height - $w) / 2.0}]
    set x1       [expr {$x0 + $active_w}]
    set y1       [expr {$y0 + $w}]

    # Ties sit 0.6 um outside the active, under the plate
    set margin   0.8
    set tie_w    0.8
    set tie_gap  0.6
    set tie_left [expr {$x0 - $tie_gap - $tie_w}]
    if {$tie_left < $margin + 0.2 || $y0 < 1.5} {
        error "decap_draw: $nf fingers of $w x $l um do not fit in $width x $height um"
    }

    set device [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf $nf \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
    load $name

    # Generated cells have their origin at their centre
    getcell $device child 0 0 parent [bias_um [expr {$width / 2.0}]] [bias_um [expr {$height / 2.0}]]

    # --------------------------------------------------------------------------
    # vdd bars on the gate contacts
    # --------------------------------------------------------------------------
    # Metal1 keeps 0.115 um off the active, so that it clears the diffusion
    # strips by 0.185 um (M1.b)
    set bottom_bar [expr {$y0 - 0.115}]
    set top_bar    [expr {$y1 + 0.115}]
    bias_paint metal1 $x0 0.1 $x1 $bottom_bar
    bias_paint metal1 $x0 $top_bar $x1 [expr {$height - 0.1}]
    bias_paint via1 [expr {$x0 + 0.05}] 0.15 [expr {$x1 - 0.05}] [expr {$bottom_bar - 0.05}]
    bias_paint via1 [expr {$x0 + 0.05}] [expr {$top_bar + 0.05}] [expr {$x1 - 0.05}] [expr {$height - 0.15}]
    decap_stack 2 5 0 0 $width $bottom_bar
    decap_stack 2 5 0 $top_bar $width $height

    # --------------------------------------------------------------------------
    # vss plate over the diffusions and ties
    # --------------------------------------------------------------------------
    # The plate stays 0.7 um from the bars, because both are wide (Mn.f)
    set plate_bottom [expr {$bottom_bar + 0.7}]
    set plate_top    [expr {$top_bar - 0.7}]
    set decap_plate [list $margin $plate_bottom [expr {$width - $margin}] $plate_top]
    decap_stack 2 5 {*}$decap_plate
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + 0.15 + $i * $pitch}]
        bias_paint via1 [expr {$x - 0.1}] [expr {$plate_bottom + 0.06}] \
            [expr {$x + 0.1}] [expr {$plate_top - 0.06}]
    }

    # Substrate ties either side of the active
    foreach left [list $tie_left [expr {$x1 + $tie_gap}]] {
        set right [expr {$left + $tie_w}]
        bias_paint ptap $left $y0 $right $y1
        bias_paint ptapc [expr {$left + 0.1}] [expr {$y0 + 0.1}] [expr {$right - 0.1}] [expr {$y1 - 0.1}]
        bias_paint metal1 $left $y0 $right $y1
        bias_paint via1 [expr {$left + 0.05}] [expr {$plate_bottom + 0.06}] \
            [expr {$right - 0.05}] [expr {$plate_top - 0.06}]
    }

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    decap_port vdd metal2 0 0 $width $bottom_bar
    decap_port vss metal2 {*}$decap_plate

    select clear
    return $name
}
