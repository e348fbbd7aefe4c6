# ------------------------------------------------------------------------------
# decap.tcl    Damped supply decoupling layout
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
# M1 of cells/decap.sch is split into rows x columns blocks of nf fingers each,
# 288 in all, and Rd into rd_n strips, 2.5 ohm in parallel. Each block is drawn
# as parts devices of nf / parts fingers, 28.86 um wide, with a substrate tie
# on both sides of each, because no part of the active may be over 20 um from
# a tie (LU.b). Each block's plate is cut into plate_strips strips, because metal
# over 30 um wide needs slits.
array set decap_size {
    finger_w        80
    l               2
    nf              36
    parts           3
    columns         4
    rows            2
    plate_strips    4
    rd_w            20
    rd_l            1.5
    rd_n            9
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Grid rounding and painting are bias_common.tcl's, which is sourced first

# Metals from level from to level to over one box, with every via between,
# inset from the box's edges by inset
proc decap_stack {from to x1 y1 x2 y2 {inset 0.05}} {
    for {set level $from} {$level <= $to} {incr level} {
        bias_paint metal$level $x1 $y1 $x2 $y2
        if {$level < $to} {
            bias_paint via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        }
    }
}

# ------------------------------------------------------------------------------
# Capacitor block
# ------------------------------------------------------------------------------
# The block's nf fingers as parts sg13_hv_nmos devices in a row, each with a
# substrate tie on both sides, as cell name with its lower left corner at 0 0.
# The gate (damp) is on bars along the bottom and top edges of each part,
# Metal1 on the gate contacts and Metal2 to Metal5 over the whole width, and on
# 1 um columns at both side edges, so that tiled blocks join into one damp
# grid. vss is a plate on Metal2 to Metal5 over the diffusions and ties. The
# outline is left in decap_block and the plate's strips in decap_plate.
proc decap_block_draw {name} {
    global decap_size decap_block decap_plate
    set w     $decap_size(finger_w)
    set l     $decap_size(l)
    set parts $decap_size(parts)
    set nf    [expr {$decap_size(nf) / $parts}]

    # The kit generator leaves 0.38 um between gates and 0.34 um at the ends
    set pitch    [expr {$l + 0.38}]
    set active_w [expr {$nf * $pitch + 0.3}]
    set column   1.0
    set margin   [expr {$column + 0.8}]
    set tie_w    0.8
    set tie_gap  0.6
    set step     [expr {$active_w + 2 * $tie_gap + $tie_w}]
    set x0       [expr {$margin + 0.2 + $tie_w + $tie_gap}]
    set y0       2.5
    set x1       [expr {$x0 + ($parts - 1) * $step + $active_w}]
    set y1       [expr {$y0 + $w}]
    set width    [expr {$x1 + $x0}]
    set height   [expr {$y1 + $y0}]
    set decap_block [list $width $height]

    set device [magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $nf \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
    load $name

    # --------------------------------------------------------------------------
    # Parts and their damp bars
    # --------------------------------------------------------------------------
    # Generated cells have their origin at their centre. Metal1 keeps 0.115 um
    # off the active, so that it clears the diffusion strips by 0.185 um
    # (M1.b), and 0.11 um off the block's edges, so that the bars of two rows
    # of blocks stand 0.22 um apart (M1.e).
    set bottom_bar [expr {$y0 - 0.115}]
    set top_bar    [expr {$y1 + 0.115}]
    set starts {}
    for {set part 0} {$part < $parts} {incr part} {
        set left  [expr {$x0 + $part * $step}]
        set right [expr {$left + $active_w}]
        lappend starts $left
        getcell $device child 0 0 parent [bias_um [expr {$left + $active_w / 2.0}]] \
            [bias_um [expr {$height / 2.0}]]
        bias_paint metal1 $left 0.11 $right $bottom_bar
        bias_paint metal1 $left $top_bar $right [expr {$height - 0.11}]
        bias_paint via1 [expr {$left + 0.05}] 0.16 [expr {$right - 0.05}] [expr {$bottom_bar - 0.05}]
        bias_paint via1 [expr {$left + 0.05}] [expr {$top_bar + 0.05}] [expr {$right - 0.05}] \
            [expr {$height - 0.16}]
    }

    # Bars and columns on Metal2 to Metal5 along the block's edges. Their vias
    # keep 0.15 um from the edges, so that where four blocks meet the cuts of
    # two blocks stand at least 0.3 um apart (Vn.b1).
    set edge 0.15
    decap_stack 2 5 0 0 $width $bottom_bar $edge
    decap_stack 2 5 0 $top_bar $width $height $edge
    decap_stack 2 5 0 $bottom_bar $column $top_bar $edge
    decap_stack 2 5 [expr {$width - $column}] $bottom_bar $width $top_bar $edge

    # --------------------------------------------------------------------------
    # vss plate over the diffusions and ties
    # --------------------------------------------------------------------------
    # The plate stays 0.7 um from the bars and 0.8 um from the columns, because
    # all of them are wide (Mn.f). Its strips are 0.8 um apart, between two
    # via columns of one part, each gap the one nearest an equal share.
    set plate_bottom [expr {$bottom_bar + 0.7}]
    set plate_top    [expr {$top_bar - 0.7}]
    set strips       $decap_size(plate_strips)
    set gaps {}
    foreach left $starts {
        for {set i 0} {$i < $nf} {incr i} {
            lappend gaps [expr {$left + 0.15 + ($i + 0.5) * $pitch}]
        }
    }
    set edges [list $margin]
    for {set k 1} {$k < $strips} {incr k} {
        set share [expr {$margin + $k * ($width - 2 * $margin) / $strips}]
        set centre [lindex $gaps 0]
        foreach gap $gaps {
            if {abs($gap - $share) < abs($centre - $share)} {
                set centre $gap
            }
        }
        lappend edges [expr {$centre - 0.4}] [expr {$centre + 0.4}]
    }
    lappend edges [expr {$width - $margin}]
    set decap_plate {}
    foreach {left right} $edges {
        decap_stack 2 5 $left $plate_bottom $right $plate_top
        lappend decap_plate [list $left $plate_bottom $right $plate_top]
    }
    foreach left $starts {
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$left + 0.15 + $i * $pitch}]
            bias_paint via1 [expr {$x - 0.1}] [expr {$plate_bottom + 0.06}] \
                [expr {$x + 0.1}] [expr {$plate_top - 0.06}]
        }
    }

    # Substrate ties either side of each part, so that no part of the active
    # is over 20 um from a tie (LU.b)
    for {set tie 0} {$tie <= $parts} {incr tie} {
        set left  [expr {$x0 - $tie_gap - $tie_w + $tie * $step}]
        set right [expr {$left + $tie_w}]
        bias_paint ptap $left $y0 $right $y1
        bias_paint ptapc [expr {$left + 0.1}] [expr {$y0 + 0.1}] [expr {$right - 0.1}] [expr {$y1 - 0.1}]
        bias_paint metal1 $left $y0 $right $y1
        bias_paint via1 [expr {$left + 0.05}] [expr {$plate_bottom + 0.06}] \
            [expr {$right - 0.05}] [expr {$plate_top - 0.06}]
    }

    select clear
    return $name
}

# ------------------------------------------------------------------------------
# Decap leaf
# ------------------------------------------------------------------------------
# Draws the leaf as cell name, the capacitor blocks tiled from 0 0 and the Rd
# strips in a row above them, from the left end. The strips' lower heads join
# the top damp bar. Their upper heads join a vdd bar on Metal2 to TopMetal1,
# whose box is left in decap_vdd. vss rises from the plate strips on TopMetal1
# strips to TopMetal2 strips across the blocks, whose boxes are left in
# decap_vss. The outline is left in decap_outline.
proc decap_draw {name} {
    global decap_size decap_block decap_plate decap_vdd decap_vss decap_outline
    decap_block_draw decap_block
    lassign $decap_block block_w block_h
    set strip [bias_resistor res_rd rppd $decap_size(rd_w) $decap_size(rd_l)]
    load $name

    set array_w [expr {$decap_size(columns) * $block_w}]
    set array_h [expr {$decap_size(rows) * $block_h}]

    # --------------------------------------------------------------------------
    # Capacitor blocks
    # --------------------------------------------------------------------------
    for {set row 0} {$row < $decap_size(rows)} {incr row} {
        for {set column 0} {$column < $decap_size(columns)} {incr column} {
            getcell decap_block child 0 0 parent \
                [bias_um [expr {$column * $block_w}]] [bias_um [expr {$row * $block_h}]]
        }
    }

    # --------------------------------------------------------------------------
    # vss strips on TopMetal1 and TopMetal2
    # --------------------------------------------------------------------------
    # TopMetal1 strips run over each plate strip of every row, 0.45 um in from
    # its edges (TM1.b). TopMetal2 strips cross them 5.2 um apart, because
    # wide TopMetal2 runs over 50 um long need 5 um (TM2.bR).
    set tm1 {}
    for {set column 0} {$column < $decap_size(columns)} {incr column} {
        foreach plate $decap_plate {
            lassign $plate left bottom right top
            set left  [expr {$column * $block_w + $left + 0.45}]
            set right [expr {$column * $block_w + $right - 0.45}]
            bias_paint metal6 $left 0 $right $array_h
            lappend tm1 [list $left $right]
            for {set row 0} {$row < $decap_size(rows)} {incr row} {
                set y [expr {$row * $block_h}]
                bias_paint via5 [expr {$left + 0.32}] [expr {$y + $bottom + 0.32}] \
                    [expr {$right - 0.32}] [expr {$y + $top - 0.32}]
            }
        }
    }
    set gap    5.2
    set count  [expr {int(ceil(($array_h + $gap) / (25.0 + $gap)))}]
    set height [expr {($array_h - ($count - 1) * $gap) / $count}]
    set decap_vss {}
    for {set k 0} {$k < $count} {incr k} {
        set bottom [expr {$k * ($height + $gap)}]
        set top    [expr {$bottom + $height}]
        bias_paint metal7 0 $bottom $array_w $top
        lappend decap_vss [list 0 $bottom $array_w $top]
        foreach span $tm1 {
            lassign $span left right
            bias_paint via6 $left $bottom $right $top
        }
    }

    # --------------------------------------------------------------------------
    # Damping strips
    # --------------------------------------------------------------------------
    # Strips stand 1.2 um apart, heads 2.06 um between centres. Metal2 joins
    # the heads from the generator's own Metal2, with no Via1 of the top cell
    # near the heads' cuts, which would land off grid (V1.a, V1.b).
    set w      $decap_size(rd_w)
    set pitch  [expr {$w + 1.2}]
    set span   [bias_span rppd $decap_size(rd_l)]
    set centre [expr {$array_h + 3.0}]
    set left   1.0
    set right  [expr {$left + ($decap_size(rd_n) - 1) * $pitch + $w}]
    for {set k 0} {$k < $decap_size(rd_n)} {incr k} {
        set x [expr {$left + $w / 2.0 + $k * $pitch}]
        getcell $strip child 0 0 parent [bias_um $x] [bias_um $centre]
    }
    set low_head  [expr {$centre - $span / 2.0}]
    set high_head [expr {$centre + $span / 2.0}]

    # Damp bar down onto the blocks' top bar. Its cuts stay above the blocks,
    # because cuts of two cells that overlap merge off grid.
    set bar_top [expr {$low_head + 0.18}]
    for {set level 2} {$level <= 5} {incr level} {
        bias_paint metal$level $left [expr {$array_h - 2.3}] $right $bar_top
    }
    for {set level 2} {$level < 5} {incr level} {
        bias_paint via$level [expr {$left + 0.05}] [expr {$array_h + 0.05}] \
            [expr {$right - 0.05}] [expr {$bar_top - 0.05}]
    }

    # vdd bar; TopMetal1 keeps 4.6 um off the vss strips
    set vdd_top [expr {$high_head + 4.5}]
    decap_stack 2 5 $left [expr {$high_head - 0.18}] $right $vdd_top
    bias_paint metal6 $left [expr {$high_head + 0.6}] $right $vdd_top
    bias_paint via5 [expr {$left + 0.32}] [expr {$high_head + 0.92}] \
        [expr {$right - 0.32}] [expr {$vdd_top - 0.32}]
    set decap_vdd [list $left [expr {$high_head + 0.6}] $right $vdd_top]
    set decap_outline [list $array_w $vdd_top]

    select clear
    return $name
}
