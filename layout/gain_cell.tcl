# ------------------------------------------------------------------------------
# gain_cell.tcl    Gain cell layout
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
array set gain_cell_size {
    r1_w    12       r1_l    2.21
    re1_w   3        re1_l   18.25    re1_n   5
    re2_w   3        re2_l   20.18    re2_n   10
    rt_w    4        rt_l    0.66
    ce1_w   20.4     ce1_l   19
    cc      30
    cb      30
}

# ------------------------------------------------------------------------------
# Frame, rails and npn cells
# ------------------------------------------------------------------------------
set gain_cell_pitch       160
set gain_cell_height      104
set gain_cell_rail_layer  metal7

# Rail edges in um, bottom and top, on TopMetal2
array set gain_cell_rail {
    vss     {0   6}
    vb2     {11  14}
    vdd     {16  19}
}
set gain_cell_npn_dir     build/layout

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc gain_cell_paint {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via stack over one box
# TopVia1 is inset 0.32 um because TopMetal1 must enclose it by 0.42 um.
proc gain_cell_stack {bottom top x1 y1 x2 y2} {
    for {set level $bottom} {$level <= $top} {incr level} {
        gain_cell_paint metal$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        switch $level {
            5       { set inset 0.32 }
            6       { set inset 0 }
            default { set inset 0.05 }
        }
        gain_cell_paint via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc gain_cell_place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

# The path is made absolute because Magic reads the cell again at gds write.
proc gain_cell_npn {nx} {
    global gain_cell_npn_dir
    set name npn13G2_nx$nx
    if {[lsearch [cellname list allcells] $name] < 0} {
        set readonly [gds readonly]
        gds readonly true
        gds read [file normalize [file join $gain_cell_npn_dir $name.gds]]
        gds readonly $readonly
    }
    return $name
}

# An npn of nx emitters at 1.85 um pitch, its collector stacked up to TopMetal2
# and run to the top edge, where the cell's tab is. Returns the collector's
# left and right.
proc gain_cell_transistor {cell nx x y height} {
    set left  [expr {$x - 0.925}]
    set right [expr {$x + 1.85 * ($nx - 1) + 0.925}]
    gain_cell_place $cell $x $y
    gain_cell_paint metal1 $left [expr {$y + 1.02}] $right [expr {$y + 3.5}]
    gain_cell_stack 1 7 $left [expr {$y + 1.05}] $right [expr {$y + 3.5}]
    gain_cell_paint metal7 $left [expr {$y + 1.05}] $right $height
    return [list $left $right]
}

# Equal emitter strips in a row from x, heads joined into bars: the emitter on
# Metal1 to Metal3 above, vss on Metal1 to Metal5 below and down to vss_y.
# Via1 starts 0.6 um past the heads, because cuts laid over the heads' own vias
# land off grid (V1.a, V1.b). Returns the bars' left, right, top and bottom.
proc gain_cell_strips {cell count w l x y vss_y} {
    set pitch [expr {$w + 0.8}]
    for {set strip 0} {$strip < $count} {incr strip} {
        gain_cell_place $cell [expr {$x + $strip * $pitch}] $y
    }
    set left   [expr {$x - $w / 2.0 + 0.02}]
    set right  [expr {$x + ($count - 1) * $pitch + $w / 2.0 - 0.02}]
    set top    [expr {$y + $l / 2.0}]
    set bottom [expr {$y - $l / 2.0}]

    gain_cell_paint metal1 $left [expr {$top + 0.095}] $right [expr {$top + 1.5}]
    gain_cell_stack 2 3 $left [expr {$top + 0.055}] $right [expr {$top + 1.5}]
    gain_cell_paint via1 [expr {$left + 0.05}] [expr {$top + 0.6}] [expr {$right - 0.05}] [expr {$top + 1.45}]
    gain_cell_paint metal1 $left [expr {$bottom - 1.5}] $right [expr {$bottom - 0.095}]
    gain_cell_stack 2 5 $left [expr {$bottom - 1.5}] $right [expr {$bottom - 0.055}]
    gain_cell_paint via1 [expr {$left + 0.05}] [expr {$bottom - 1.45}] [expr {$right - 0.05}] [expr {$bottom - 0.6}]
    gain_cell_paint metal5 $left $vss_y $right [expr {$bottom - 0.055}]
    return [list $left $right $top $bottom]
}

# A generated device cell renamed to name, so that scripts find it in the GDS by
# name. A cell of that name made before is used again.
proc gain_cell_device {name device args} {
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set cell [magic::gencell_makecell sg13g2::$device {*}$args]
        cellname rename $cell $name
    }
    return $name
}

proc gain_cell_port {name index layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}


# ------------------------------------------------------------------------------
# Gain cell
# ------------------------------------------------------------------------------
# Re1 and Re2 stand in one row on the Cb plate, Ce1 over Re1, and Q1, R1 and Q2
# in a row under the top edge, where the tabs are. Rt and the b2 and bypass
# straps take the column between Re2 and the Cc block.
proc gain_cell_draw {name} {
    global gain_cell_size gain_cell_pitch gain_cell_height gain_cell_rail gain_cell_rail_layer
    array set size [array get gain_cell_size]
    set width  $gain_cell_pitch
    set height $gain_cell_height

    # npn and device cells
    set npn1 [gain_cell_npn 5]
    set npn2 [gain_cell_npn 10]
    set r1   [gain_cell_device res_r1  rppd w $size(r1_w)  l $size(r1_l)  bar 0 guard 0]
    set re1  [gain_cell_device res_re1 rsil w $size(re1_w) l $size(re1_l) bar 0 guard 0]
    set re2  [gain_cell_device res_re2 rsil w $size(re2_w) l $size(re2_l) bar 0 guard 0]
    set rt   [gain_cell_device res_rt  rppd w $size(rt_w)  l $size(rt_l)  bar 0 guard 0]
    set ce1  [magic::gencell_makecell sg13g2::cap_cmim w $size(ce1_w) l $size(ce1_l)]
    set cc   [magic::gencell_makecell sg13g2::cap_cmim w $size(cc) l $size(cc)]
    set cb   [magic::gencell_makecell sg13g2::cap_cmim w $size(cb) l $size(cb)]

    load $name
    property FIXED_BBOX "0 0 $width $height"

    # --------------------------------------------------------------------------
    # Rails
    # --------------------------------------------------------------------------
    foreach rail {vss vb2 vdd} {
        lassign $gain_cell_rail($rail) bottom top
        gain_cell_paint $gain_cell_rail_layer 0 $bottom $width $top
    }
    lassign $gain_cell_rail(vss) vss_bottom vss_top
    lassign $gain_cell_rail(vb2) vb2_bottom vb2_top
    lassign $gain_cell_rail(vdd) vdd_bottom vdd_top

    # --------------------------------------------------------------------------
    # Capacitor field
    # --------------------------------------------------------------------------
    # Cb in an L over slots 0 to 2, Cc as a 2 x 2 block in slots 3 and 4
    set slot  32
    set row0  20
    set row1  [expr {$row0 + $slot}]
    set half  [expr {$slot / 2.0}]
    foreach {cell column row} {cb 0 1  cb 0 0  cb 1 0  cb 2 0  cc 3 0  cc 4 0  cc 3 1  cc 4 1} {
        gain_cell_place [set $cell] [expr {$column * $slot + $half}] [expr {$row0 + $row * $slot + $half}]
    }

    # Plates merged across the slot gaps
    set cb_bottom_plate [expr {$half - $size(cb) / 2.0 - 0.6}]
    set cb_top_plate    [expr {$half - $size(cb) / 2.0 + 0.2}]
    set cc_bottom_plate [expr {$half - $size(cc) / 2.0 - 0.6}]
    set cc_top_plate    [expr {$half - $size(cc) / 2.0 + 0.2}]
    gain_cell_paint metal5 $cb_bottom_plate [expr {$row0 + $cb_bottom_plate}] [expr {3 * $slot - $cb_bottom_plate}] [expr {$row1 - $cb_bottom_plate}]
    gain_cell_paint metal5 $cb_bottom_plate [expr {$row0 + $cb_bottom_plate}] [expr {$slot - $cb_bottom_plate}] [expr {$row1 + $slot - $cb_bottom_plate}]
    gain_cell_paint metal6 $cb_top_plate [expr {$row0 + $cb_top_plate}] [expr {3 * $slot - $cb_top_plate}] [expr {$row1 - $cb_top_plate}]
    gain_cell_paint metal6 $cb_top_plate [expr {$row0 + $cb_top_plate}] [expr {$slot - $cb_top_plate}] [expr {$row1 + $slot - $cb_top_plate}]
    gain_cell_paint metal5 [expr {3 * $slot + $cc_bottom_plate}] [expr {$row0 + $cc_bottom_plate}] [expr {$width - $cc_bottom_plate}] [expr {$row1 + $slot - $cc_bottom_plate}]
    gain_cell_paint metal6 [expr {3 * $slot + $cc_top_plate}] [expr {$row0 + $cc_top_plate}] [expr {$width - $cc_top_plate}] [expr {$row1 + $slot - $cc_top_plate}]

    # Cb bottom plates down to the vss rail
    set vss_link_right [expr {2 * $slot - 1}]
    gain_cell_paint metal5 1 [expr {$vss_bottom + 0.5}] $vss_link_right [expr {$row0 + $cb_bottom_plate}]
    gain_cell_stack 5 7 1 [expr {$vss_bottom + 0.5}] $vss_link_right [expr {$vss_top - 0.5}]

    # l2 tab from the Cc bottom plate, up on TopMetal2 alone above its stack
    set l2_left   100
    set l2_right  104.5
    set l2_bottom [expr {$row1 + $slot - $cc_top_plate + 1.64}]
    gain_cell_paint metal5 $l2_left [expr {$row1 + $slot - $cc_bottom_plate}] $l2_right [expr {$l2_bottom + 4}]
    gain_cell_stack 5 7 $l2_left $l2_bottom $l2_right [expr {$l2_bottom + 4}]
    gain_cell_paint metal7 $l2_left $l2_bottom $l2_right $height

    # --------------------------------------------------------------------------
    # Top row level and Ce1 under Q1
    # --------------------------------------------------------------------------
    # The npn cells reach 3.33 um below their origin, and the Ce1 bottom plate
    # ends 0.22 um under that, whatever the strips below it.
    set qy            [expr {$height - 5}]
    set ce1_bottom_x  [expr {$size(ce1_w) / 2.0 + 0.6}]
    set ce1_bottom_y  [expr {$size(ce1_l) / 2.0 + 0.6}]
    set ce1_top_x     [expr {$size(ce1_w) / 2.0 - 0.2}]
    set ce1_top_y     [expr {$size(ce1_l) / 2.0 - 0.2}]
    set ce1_link      [expr {$qy - 3.55}]
    set ce1y          [expr {$ce1_link - $ce1_bottom_y}]

    # --------------------------------------------------------------------------
    # Emitter strips: Re1 under Ce1, Re2 up to the Rt column
    # --------------------------------------------------------------------------
    # Re1 hangs from the Ce1 plate and Re2 stands on the strip floor over the
    # Cb plate, ending 1.5 um short of the Rt column. A change of strip size
    # then moves no strap. Both vss bars reach down to the Cb bottom plate.
    set plate_top     [expr {$row1 - $cb_bottom_plate}]
    set strip_bottom  [expr {$plate_top + 0.4 + 3.5}]
    set ce1_tie_left  [expr {$slot - $cb_top_plate + 1.7}]
    set ce1_tie_right [expr {$ce1_tie_left + 2.1}]
    set column_left   90.66

    set re1_high [expr {$ce1y - $ce1_bottom_y - 1.5}]
    set re1x     [expr {$ce1_tie_left + 0.5 + $size(re1_w) / 2.0 - 0.02}]
    lassign [gain_cell_strips $re1 $size(re1_n) $size(re1_w) $size(re1_l) $re1x \
        [expr {$re1_high - $size(re1_l) / 2.0}] $plate_top] re1_left re1_right re1_top re1_bottom

    set re2_pitch [expr {$size(re2_w) + 0.8}]
    set re2x      [expr {$column_left - 1.5 + 0.02 - $size(re2_w) / 2.0 - ($size(re2_n) - 1) * $re2_pitch}]
    lassign [gain_cell_strips $re2 $size(re2_n) $size(re2_w) $size(re2_l) $re2x \
        [expr {$strip_bottom + $size(re2_l) / 2.0}] $plate_top] re2_left re2_right re2_top re2_bottom
    if {$re2_left - $re1_right < 0.8} {
        error "gain_cell_draw: Re1 ends at [format %.2f $re1_right], on Re2 at [format %.2f $re2_left]"
    }

    # Substrate tie under the Re1 vss bar
    gain_cell_paint metal1 $re1_left [expr {$re1_bottom - 3.5}] $re1_right [expr {$re1_bottom - 1.5}]
    gain_cell_paint ptap $re1_left [expr {$re1_bottom - 3.5}] $re1_right [expr {$re1_bottom - 2.5}]
    gain_cell_paint ptapc [expr {$re1_left + 0.15}] [expr {$re1_bottom - 3.35}] [expr {$re1_right - 0.15}] [expr {$re1_bottom - 2.65}]

    # --------------------------------------------------------------------------
    # Ce1 over Re1
    # --------------------------------------------------------------------------
    # The Ce1 bottom plate stands on the Re1 e1 bar, which is stacked up to
    # Metal5 under it, and carries Ic1 from Q1 down to the bar.
    set ce1x [expr {$ce1_tie_right + 0.4 + $ce1_bottom_x}]
    gain_cell_place $ce1 $ce1x $ce1y
    gain_cell_stack 3 5 [expr {$ce1x - $ce1_bottom_x}] [expr {$re1_top + 0.055}] $re1_right [expr {$re1_top + 1.5}]

    # Ce1 top plate to the Cb plate on its left
    # The tie is kept 1.64 um from the Cb top plate (TM1.b), and Ce1 more than
    # 0.6 um from the landing, because both Metal5 plates are wide (M5.f). It
    # stays level with the Cb plate, which ends at row1 + slot.
    set ce1_tie_bottom [expr {$ce1y - $ce1_top_y + 1}]
    set ce1_tie_top    [expr {$row1 + $slot - $cb_bottom_plate - 0.6}]
    gain_cell_paint metal5 [expr {$slot - $cb_bottom_plate}] $ce1_tie_bottom [expr {$ce1_tie_right - 0.32}] $ce1_tie_top
    gain_cell_paint metal6 $ce1_tie_left $ce1_tie_bottom [expr {$ce1x - $ce1_top_x + 1}] $ce1_tie_top
    gain_cell_paint via5 [expr {$ce1_tie_left + 0.32}] [expr {$ce1_tie_bottom + 0.32}] \
        [expr {$ce1_tie_right - 0.32}] [expr {$ce1_tie_top - 0.32}]

    # --------------------------------------------------------------------------
    # First stage: Q1, R1
    # --------------------------------------------------------------------------
    set q1x      40
    set q1y      $qy
    set q1_span  [expr {1.85 * 4}]
    lassign [gain_cell_transistor $npn1 5 $q1x $q1y $height] q1_left q1_right

    # e1: emitter down on Metal3 to a Metal5 band on the Ce1 plate
    gain_cell_paint via2 [expr {$q1_left + 0.05}] [expr {$q1y - 0.735}] [expr {$q1_right - 0.05}] [expr {$q1y + 0.72}]
    gain_cell_paint metal3 $q1_left $ce1_link $q1_right [expr {$q1y + 0.77}]
    gain_cell_stack 3 5 $q1_left $ce1_link $q1_right [expr {$ce1_link + 1.8}]

    # Base down to a strip, then up the left side to the b1 tab
    # The base bar is too narrow for Via1 on Magic's cut grid, so Metal1 is
    # widened below it first.
    set b1_left  33
    set b1_right 36.5
    gain_cell_paint metal1 [expr {$q1x - 0.975}] [expr {$q1y - 2.0}] [expr {$q1x + $q1_span + 0.975}] [expr {$q1y - 1.02}]
    gain_cell_paint via1 [expr {$q1x - 0.925}] [expr {$q1y - 1.95}] [expr {$q1x + $q1_span + 0.925}] [expr {$q1y - 1.07}]
    gain_cell_paint metal2 $b1_left [expr {$q1y - 2.0}] [expr {$q1x + $q1_span + 0.975}] [expr {$q1y - 1.035}]
    gain_cell_paint metal2 $b1_left [expr {$q1y - 2.0}] [expr {$b1_left + 1.2}] $height
    gain_cell_stack 2 7 $b1_left [expr {$height - 4}] $b1_right $height

    # R1 right of Q1, its upper head under a band from the collector (x1)
    # The band runs on Metal2 to Metal5, 1.6 um high for Ic1 (12.8 mA), clear
    # of the R1 body below it.
    set r1_half [expr {$size(r1_w) / 2.0 + 0.2}]
    set r1_head [expr {$size(r1_w) / 2.0 - 0.07}]
    set r1x     [expr {$q1x + 10.75 + 1.0 + $r1_half}]
    set r1y     [expr {$q1y + 1.05 - $size(r1_l) / 2.0 - 0.055}]
    gain_cell_place $r1 $r1x $r1y
    gain_cell_stack 2 5 $q1_right [expr {$q1y + 1.05}] [expr {$r1x + $r1_head}] [expr {$q1y + 2.65}]

    # vdd from the lower head of R1 to a strap down to the rail
    # Metal2 takes the whole head, so that the current of R1's left half runs
    # along 3.6 um of Metal2 and not along the head. The strap keeps 1.64 um
    # from the Ce1 top plate (TM1.b).
    set vdd_left  [expr {$ce1x + $ce1_top_x + 2.2}]
    set vdd_right [expr {$r1x + $r1_head - 0.5}]
    set vdd_high  [expr {$r1y - $size(r1_l) / 2.0 - 0.7}]
    gain_cell_paint metal2 [expr {$r1x - $r1_head}] [expr {$vdd_high - 3}] [expr {$r1x + $r1_head}] \
        [expr {$r1y - $size(r1_l) / 2.0 - 0.055}]
    gain_cell_stack 2 7 $vdd_left [expr {$vdd_high - 3}] $vdd_right $vdd_high
    gain_cell_paint metal7 $vdd_left $vdd_bottom $vdd_right $vdd_high

    # --------------------------------------------------------------------------
    # Second stage: Q2, Re2 feed, Rt
    # --------------------------------------------------------------------------
    set q2x      [expr {$r1x + $r1_half + 1.0 + 3.35}]
    set q2y      $qy
    set q2_span  [expr {1.85 * 9}]
    lassign [gain_cell_transistor $npn2 10 $q2x $q2y $height] q2_left q2_right

    # e2: emitter down to the Re2 bar, which is widened on Metal3 so that the
    # outer strips' current runs along it. The long run is on Metal4, because
    # a Metal3 plate over 10 um wide would need 0.6 um from the collector's
    # Metal3 (M3.f); the Metal4 plate keeps that space below the collector's.
    # Narrow strips leave the Re2 bar shorter than Q2, so the run covers only
    # the span over both.
    set e2_band  [expr {$re2_top + 6}]
    set e2_head  [expr {$q2y - 4}]
    set e2_left  [expr {max($q2_left, $re2_left)}]
    set e2_right [expr {min($q2_right, $re2_right)}]
    gain_cell_paint via2 [expr {$q2_left + 0.05}] [expr {$q2y - 0.735}] [expr {$q2_right - 0.05}] [expr {$q2y + 0.72}]
    gain_cell_paint metal3 $q2_left $e2_head $q2_right [expr {$q2y + 0.77}]
    gain_cell_paint metal3 $re2_left [expr {$re2_top + 0.055}] $re2_right $e2_band
    gain_cell_paint metal4 $q2_left $e2_head $q2_right [expr {$q2y + 0.4}]
    gain_cell_paint metal4 $e2_left [expr {$re2_top + 0.055}] $e2_right $e2_head
    gain_cell_paint via3 [expr {$e2_left + 0.05}] [expr {$re2_top + 0.105}] [expr {$e2_right - 0.05}] [expr {$e2_band - 0.05}]
    gain_cell_paint via3 [expr {$q2_left + 0.05}] [expr {$e2_head + 0.05}] [expr {$q2_right - 0.05}] [expr {$q2y + 0.35}]

    # Base strip out to the b2 stack beside the Cc block, then down on TopMetal1
    # to the Cc top plate
    set b2_left  [expr {$q2x + 20 + 3.0}]
    set b2_right [expr {$b2_left + 4}]
    set b2_low   [expr {$re2_top + 4.5}]
    set cc_edge  [expr {3 * $slot + $cc_top_plate + 0.4}]
    gain_cell_paint metal1 [expr {$q2x - 0.975}] [expr {$q2y - 2.0}] [expr {$q2x + $q2_span + 0.975}] [expr {$q2y - 1.02}]
    gain_cell_paint via1 [expr {$q2x - 0.925}] [expr {$q2y - 1.95}] [expr {$q2x + $q2_span + 0.925}] [expr {$q2y - 1.07}]
    gain_cell_paint metal2 [expr {$q2x - 0.975}] [expr {$q2y - 2.0}] $b2_right [expr {$q2y - 1.035}]
    gain_cell_stack 2 6 $b2_left [expr {$q2y - 4}] $b2_right [expr {$q2y - 1}]
    gain_cell_paint metal6 $b2_left $b2_low $b2_right [expr {$q2y - 1}]

    # Rt in the column right of Re2, its upper head to b2 and its lower head to
    # a bypass strap from the Cb plate
    set bypass_right [expr {3 * $slot - $cb_top_plate - 0.6}]
    set rt_head      [expr {$size(rt_w) / 2.0 - 0.07}]
    set rtx          [expr {$column_left + $size(rt_w) / 2.0 + 0.05}]
    set rty          [expr {$b2_low - 3}]
    gain_cell_place $rt $rtx $rty
    gain_cell_paint metal2 [expr {$rtx - $rt_head}] [expr {$rty + $size(rt_l) / 2.0 + 0.055}] \
        [expr {$rtx + $rt_head}] [expr {$b2_low + 1}]
    gain_cell_stack 2 6 $column_left $b2_low $bypass_right [expr {$b2_low + 3}]
    gain_cell_paint metal6 $column_left $b2_low $cc_edge [expr {$b2_low + 3}]

    gain_cell_paint metal2 [expr {$rtx - $rt_head}] [expr {$rty - 5}] \
        [expr {$rtx + $rt_head}] [expr {$rty - $size(rt_l) / 2.0 - 0.055}]
    gain_cell_stack 2 6 $column_left [expr {$rty - 6}] $bypass_right [expr {$rty - 3}]
    gain_cell_paint metal6 $column_left [expr {$row1 - $cb_top_plate - 0.8}] $bypass_right [expr {$rty - 3}]

    # --------------------------------------------------------------------------
    # Riso under the rails, from vb2 to the bypass plate
    # --------------------------------------------------------------------------
    set risox 80
    set risoy 8.5
    gain_cell_place $rt $risox $risoy
    set riso_low  [expr {$risoy - $size(rt_l) / 2.0 - 0.055}]
    set riso_high [expr {$risoy + $size(rt_l) / 2.0 + 0.055}]

    gain_cell_paint metal2 73 [expr {$vb2_bottom - 4.4}] [expr {$risox + $rt_head}] $riso_low
    gain_cell_paint metal2 72.5 [expr {$vb2_bottom - 4.4}] 76 [expr {$vb2_top + 0.5}]
    gain_cell_stack 2 6 72.5 [expr {$vb2_bottom - 0.5}] 76 [expr {$vb2_top + 0.5}]
    gain_cell_paint via6 72.5 $vb2_bottom 76 $vb2_top

    gain_cell_paint metal2 [expr {$risox - $rt_head}] $riso_high [expr {$risox + $rt_head}] [expr {$vdd_bottom - 0.5}]
    gain_cell_stack 2 6 78 [expr {$vdd_bottom - 1}] 84 [expr {$vdd_bottom + 2}]
    gain_cell_paint metal6 78 [expr {$vdd_bottom - 1}] 84 [expr {$row0 + $cb_top_plate + 0.4}]

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------
    set tab [expr {$height - 1}]
    set rail $gain_cell_rail_layer
    gain_cell_port b1  1 metal7 $b1_left  $tab        $b1_right $height
    gain_cell_port x1  2 metal7 $q1_left  $tab        $q1_right $height
    gain_cell_port l2  3 metal7 $l2_left  $tab        $l2_right $height
    gain_cell_port c2  4 metal7 $q2_left  $tab        $q2_right $height
    gain_cell_port vb2 5 $rail  0         $vb2_bottom $width    $vb2_top
    gain_cell_port vdd 6 $rail  0         $vdd_bottom $width    $vdd_top
    gain_cell_port vss 7 $rail  0         $vss_bottom $width    $vss_top

    select clear
    return $name
}
