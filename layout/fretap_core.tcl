# ------------------------------------------------------------------------------
# fretap_core.tcl    Three gain cells in a row, their bias and decoupling
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fretap_core.tcl
source layout/gain_cell.tcl
source layout/bias.tcl
source layout/decap.tcl

set core_gap 10
set core_out build/layout/fretap_core_magic.gds

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
gain_cell_draw gain_cell
bias_draw bias
set decap_width  29.75
set decap_height 38
decap_draw decap $decap_width $decap_height

# Bias pads and replicas in the block's own frame, from bias.tcl
array set bias_pad {
    vdd     {1 5}
    vss     {183.5 187.5}
    vb2     {196 199}
}
set bias_centre 185.5
set bias_width  375.3
set bias_height 47.78
set bias_vline  {39.54 40.14}

load fretap_core
set pitch  $gain_cell_pitch
set height $gain_cell_height
set row    [expr {3 * $pitch}]

# Cells abut at the pitch, so their rails join
for {set k 0} {$k < 3} {incr k} {
    gain_cell_place gain_cell [expr {$k * $pitch}] 0
}

# Bias with its replicas, at bias_centre in its own frame, under the centre cell
set bias_x [expr {1.5 * $pitch - $bias_centre}]
set bias_y [expr {-$core_gap - $bias_height}]
gain_cell_place bias $bias_x $bias_y
set pad_top    [expr {-$core_gap}]
set pad_bottom [expr {$pad_top - 1.5}]

lassign $gain_cell_rail(vss) vss_bottom vss_top
lassign $gain_cell_rail(vb2) vb2_bottom vb2_top
lassign $gain_cell_rail(vdd) vdd_bottom vdd_top

# ------------------------------------------------------------------------------
# Straps in the gap
# ------------------------------------------------------------------------------
# Runs beside the 6 um vss rail stay on Metal3, because TopMetal2 beside it
# would need 5 um of space (TM2.bR)
set bus_bottom [expr {$pad_top + 2}]
set bus_top    [expr {$pad_top + 5}]

# vss straight up to its rail. Above the pad the strap is 10 um wide, because
# it carries the ground current of the whole core (90 mA at ff_hot), which
# must stay 20 percent under TopMetal2's 16 mA/um.
set vss_width 10
lassign $bias_pad(vss) left right
set left  [expr {$bias_x + $left - 1}]
set right [expr {$bias_x + $right + 1}]
gain_cell_paint metal2 $left $pad_bottom $right [expr {$bus_top + 2}]
set left  [expr {$bias_x + $bias_centre - $vss_width / 2.0}]
set right [expr {$bias_x + $bias_centre + $vss_width / 2.0}]
gain_cell_stack 2 7 $left $bus_bottom $right [expr {$bus_top + 2}]
gain_cell_paint metal7 $left $bus_bottom $right [expr {$vss_bottom + 1}]
set vss_label [list $left $bus_bottom $right [expr {$bus_bottom + 2}]]

# vdd along the gap to the left end of the row, then up to the vdd rail
lassign $bias_pad(vdd) left right
set left  [expr {$bias_x + $left}]
set right [expr {$bias_x + $right}]
set riser_left  -12
set riser_right -6
gain_cell_paint metal2 $left $pad_bottom $right $bus_top
gain_cell_stack 2 3 $left $bus_bottom $right $bus_top
gain_cell_paint metal3 $riser_left $bus_bottom $right $bus_top
gain_cell_stack 3 7 $riser_left $bus_bottom $riser_right $bus_top
gain_cell_paint metal7 $riser_left $bus_bottom $riser_right $vdd_top
gain_cell_paint metal7 $riser_left $vdd_bottom 0.5 $vdd_top
set vdd_label [list $riser_left $bus_bottom $riser_right [expr {$bus_bottom + 2}]]

# vb2 along the gap to the right end of the row, then up to the vb2 rail
lassign $bias_pad(vb2) left right
set left  [expr {$bias_x + $left}]
set right [expr {$bias_x + $right}]
set riser_left  [expr {$row + 6}]
set riser_right [expr {$row + 12}]
gain_cell_paint metal2 $left $pad_bottom $right $bus_top
gain_cell_stack 2 3 $left $bus_bottom $right $bus_top
gain_cell_paint metal3 $left $bus_bottom $riser_right $bus_top
gain_cell_stack 3 7 $riser_left $bus_bottom $riser_right $bus_top
gain_cell_paint metal7 $riser_left $bus_bottom $riser_right $vb2_top
gain_cell_paint metal7 [expr {$row - 0.5}] $vb2_bottom $riser_right $vb2_top

# vline out to the left edge of the core
lassign $bias_vline low high
set vline_left -12
gain_cell_paint metal2 $vline_left [expr {$bias_y + $low - 0.7}] [expr {$bias_x + 0.5}] [expr {$bias_y + $high + 0.7}]
set vline_label [list $vline_left [expr {$bias_y + $low - 0.7}] [expr {$vline_left + 2}] [expr {$bias_y + $high + 0.7}]]

# ------------------------------------------------------------------------------
# Decoupling beside the bias
# ------------------------------------------------------------------------------
# Two decap blocks either side of the bias, standing on its bottom edge and
# ending under vline. Their vdd bars join a column on Metal2 to Metal5 at the
# outer end, under a TopMetal2 riser to the vdd rail. A TopMetal2 finger over
# each block's vss plate runs up to the vss rail.
set decap_bottom $bias_y
set decap_top    [expr {$bias_y + $decap_height}]
lassign $decap_plate plate_left plate_bottom plate_right plate_top
set plate_bottom [expr {$decap_bottom + $plate_bottom}]
set plate_top    [expr {$decap_bottom + $plate_top}]

set left_x  [expr {$bias_x - 1 - 2 * $decap_width}]
set right_x [expr {$bias_x + $bias_width + 2}]
foreach x [list $left_x [expr {$left_x + $decap_width}] $right_x [expr {$right_x + $decap_width}]] {
    gain_cell_place decap $x $decap_bottom
}

# Left column under the vdd riser, which is carried down to it
set riser_left  -12
set riser_right -6
gain_cell_stack 2 5 $riser_left $decap_bottom $left_x $decap_top
gain_cell_stack 5 7 $riser_left $decap_bottom $riser_right $decap_top
gain_cell_paint metal7 $riser_left $decap_top $riser_right $bus_bottom
set first_finger [expr {$riser_right + 5}]

# Right column under a riser of its own, joined to the end of the vdd rail.
# The riser keeps 2 um from the vb2 riser (TM2.b), because they run beside
# each other for less than 50 um (TM2.bR).
set riser_left  [expr {$row + 14}]
set riser_right [expr {$row + 20}]
gain_cell_stack 2 5 [expr {$right_x + 2 * $decap_width}] $decap_bottom $riser_right $decap_top
gain_cell_stack 5 7 $riser_left $decap_bottom $riser_right $decap_top
gain_cell_paint metal7 $riser_left $decap_top $riser_right $vdd_top
gain_cell_paint metal7 [expr {$row - 0.5}] $vdd_bottom $riser_right $vdd_top

# vss fingers 5 um apart and 5 um from the vdd risers (TM2.bR). The last one
# ends under the end of the rail, clear of the vb2 riser.
set fingers [list \
    $first_finger                          [expr {$left_x + $decap_width - 2.5}] \
    [expr {$left_x + $decap_width + 2.5}]  [expr {$left_x + 2 * $decap_width - 2.5}] \
    [expr {$right_x + 2.5}]                [expr {$right_x + $decap_width - 2.5}] \
    [expr {$right_x + $decap_width + 2.5}] $row]
foreach {left right} $fingers {
    gain_cell_stack 5 7 $left $plate_bottom $right $plate_top
    gain_cell_paint metal7 $left $plate_top $right [expr {$vss_bottom + 1}]
}

# ------------------------------------------------------------------------------
# Ports, labelled on the core's own paint over each cell's tab
# ------------------------------------------------------------------------------
array set tab {
    b1  {33      36.5}
    x1  {39.075  48.325}
    l2  {100     104.5}
    c2  {67.575  86.075}
}
set index 1
foreach port {b1 x1 l2 c2} {
    lassign $tab($port) left right
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {$k * $pitch}]
        gain_cell_paint metal7 [expr {$x + $left}] [expr {$height - 1}] [expr {$x + $right}] $height
        gain_cell_port ${port}_[expr {$k + 1}] $index metal7 \
            [expr {$x + $left}] [expr {$height - 1}] [expr {$x + $right}] $height
        incr index
    }
}
gain_cell_port vline $index metal2 {*}$vline_label
incr index
gain_cell_port vdd $index metal7 {*}$vdd_label
incr index
gain_cell_port vss $index metal7 {*}$vss_label

gds write $core_out
quit -noprompt
