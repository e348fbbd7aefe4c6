# ------------------------------------------------------------------------------
# fretap_core.tcl    Three gain cells in a row, their bias and decoupling
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fretap_core.tcl
source layout/gain_cell.tcl
source layout/bias_common.tcl
source layout/reference.tcl
source layout/replica.tcl
source layout/decap.tcl

set core_gap 10
set core_out build/layout/fretap_core_magic.gds

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
gain_cell_draw gain_cell
reference_draw reference
replica_draw replica
bias_bypass_draw bias_bypass
decap_draw decap

# Bias pads and Rline's far end in the bias frame
array set bias_pad [list \
    vdd [list $bias_frame(vdd_left) [expr {$bias_frame(vdd_left) + 4.0}]] \
    vss [list [expr {$bias_frame(centre) - 2.0}] [expr {$bias_frame(centre) + 2.0}]] \
    vb2 [list [expr {$bias_frame(q2_x) - 1.5}] [expr {$bias_frame(q2_x) + 1.5}]]]
set bias_centre $bias_frame(centre)
set bias_height $bias_frame(height)
set line_low [lindex [replica_chain rb1] 2]
set bias_vline [list [expr {$line_low - 0.3}] [expr {$line_low + 0.3}]]

load fretap_core
set pitch  $gain_cell_pitch
set height $gain_cell_height
set row    [expr {3 * $pitch}]

# Cells abut at the pitch, so their rails join
for {set k 0} {$k < 3} {incr k} {
    gain_cell_place gain_cell [expr {$k * $pitch}] 0
}

# Reference, replica and bypass in the bias frame, its centre under the
# centre cell
set bias_x [expr {1.5 * $pitch - $bias_centre}]
set bias_y [expr {-$core_gap - $bias_height}]
foreach cell {reference replica bias_bypass} {
    gain_cell_place $cell $bias_x $bias_y
}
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
# Decoupling below the bias
# ------------------------------------------------------------------------------
# The decap leaf is centred under the row, its vdd bar 3 um under the bias.
# The vdd riser is carried down to a lead from the bar's left end, and the
# leaf's TopMetal2 vss strips run out to columns up to the vss rail.
lassign $decap_outline decap_width decap_height
set decap_x [expr {($row - $decap_width) / 2.0}]
set decap_y [expr {$bias_y - 3 - $decap_height}]
gain_cell_place decap $decap_x $decap_y

# The lead's cuts stay off the leaf's vdd bar, because cuts of two cells that
# overlap merge off grid
lassign $decap_vdd left bottom right top
set bottom [expr {$decap_y + $bottom}]
set top    [expr {$decap_y + $top}]
set riser_left  -12
set riser_right -6
foreach layer {metal2 metal3 metal4 metal5 metal6} {
    bias_paint $layer $riser_left $bottom [expr {$decap_x + $left + 1}] $top
}
decap_stack 2 5 $riser_left $bottom $riser_right $top
bias_paint via5 [expr {$riser_left + 0.32}] [expr {$bottom + 0.32}] \
    [expr {$riser_right - 0.32}] [expr {$top - 0.32}]
bias_paint via6 $riser_left $bottom $riser_right $top
gain_cell_paint metal7 $riser_left $bottom $riser_right $bus_bottom

# Two columns either side of the bias, 5 um apart and 5 um from the vdd and
# vb2 risers (TM2.bR), each under 30 um wide (Slt.c)
set columns [list [expr {$riser_right + 5}] 22  27 50  434 454.5  459.5 $row]
foreach strip $decap_vss {
    lassign $strip left bottom right top
    gain_cell_paint metal7 [lindex $columns 0] [expr {$decap_y + $bottom}] $row [expr {$decap_y + $top}]
}
set bottom [expr {$decap_y + [lindex $decap_vss 0 1]}]
foreach {left right} $columns {
    gain_cell_paint metal7 $left $bottom $right [expr {$vss_bottom + 1}]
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
