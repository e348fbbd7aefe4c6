# ------------------------------------------------------------------------------
# fretap_diff_core.tcl    Two mirrored rows of gain cells on one bias
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/fretap_diff_core.tcl
source layout/gain_cell.tcl
source layout/bias_common.tcl
source layout/reference.tcl
source layout/replica.tcl
source layout/decap.tcl

set core_out build/layout/fretap_diff_core_magic.gds

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
gain_cell_draw gain_cell
reference_draw reference
replica_draw replica
bias_bypass_draw bias_bypass
decap_draw decap

# ------------------------------------------------------------------------------
# Mirrored drawing
# ------------------------------------------------------------------------------
# The P half is drawn above the centre line (y = 0), and side -1 draws the N
# half as its mirror image below
proc diff_box {side x1 y1 x2 y2} {
    if {$side > 0} {
        return [list $x1 $y1 $x2 $y2]
    }
    return [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
}

proc diff_paint {side layer args} {
    gain_cell_paint $layer {*}[diff_box $side {*}$args]
}

proc diff_stack {side bottom top args} {
    gain_cell_stack $bottom $top {*}[diff_box $side {*}$args]
}

proc diff_place {side cell x y} {
    if {$side > 0} {
        gain_cell_place $cell $x $y
    } else {
        box values $x [expr {-$y}] $x [expr {-$y}]
        getcell $cell v child 0 0 parent $x [expr {-$y}]
    }
}

# ------------------------------------------------------------------------------
# Floorplan of the P half
# ------------------------------------------------------------------------------
# From the centre line up: replica A with its bypass and the reference, the
# strap bus, the decap leaf and the row, its taps on the top edge
set pitch       $gain_cell_pitch
set row         [expr {3 * $pitch}]
set centre_gap  2.0
set bias_x      [expr {1.5 * $pitch - $bias_frame(centre)}]
set bias_y      [expr {$centre_gap / 2.0}]
set pad_top     [expr {$bias_y + $bias_frame(height)}]
set pad_bottom  [expr {$pad_top - 1.5}]
set bus_bottom  [expr {$pad_top + 2}]
set bus_top     [expr {$pad_top + 5}]
lassign $decap_outline decap_width decap_height
set decap_x     [expr {($row - $decap_width) / 2.0}]
set decap_y     [expr {$pad_top + 10}]
set row_y       [expr {$decap_y + $decap_height + 5}]

lassign $gain_cell_rail(vss) vss_bottom vss_top
lassign $gain_cell_rail(vb2) vb2_bottom vb2_top
lassign $gain_cell_rail(vdd) vdd_bottom vdd_top

# Pads of the replica and Rline's far end in the bias frame
set line_low [lindex [replica_chain rb1] 2]
array set bias_pad [list \
    vdd [list $bias_frame(vdd_left) [expr {$bias_frame(vdd_left) + 4.0}]] \
    vss [list [expr {$bias_frame(centre) - 2.0}] [expr {$bias_frame(centre) + 2.0}]] \
    vb2 [list [expr {$bias_frame(q2_x) - 1.5}] [expr {$bias_frame(q2_x) + 1.5}]]]

# Supply spines, sized for both halves' current at ff_hot (180 mA of vss,
# 63 mA of vdd) 20 percent under TopMetal2's 16 mA/um
set vss_left    [expr {$bias_x + $bias_frame(centre) - 8.0}]
set vss_right   [expr {$bias_x + $bias_frame(centre) + 8.0}]
set vdd_left    -14
set vdd_right   -6
set vb2_left    [expr {$row + 6}]
set vb2_right   [expr {$row + 12}]

load fretap_diff_core

# ------------------------------------------------------------------------------
# Halves
# ------------------------------------------------------------------------------
foreach side {1 -1} {
    for {set k 0} {$k < 3} {incr k} {
        diff_place $side gain_cell [expr {$k * $pitch}] $row_y
    }
    diff_place $side replica $bias_x $bias_y
    diff_place $side bias_bypass $bias_x $bias_y
    diff_place $side decap $decap_x $decap_y

    # vss from the replica's pad onto the spine, which runs up to the row's
    # vss rail
    lassign $bias_pad(vss) left right
    diff_paint $side metal2 [expr {$bias_x + $left - 1}] $pad_bottom [expr {$bias_x + $right + 1}] [expr {$bus_top + 2}]
    diff_stack $side 2 7 [expr {$vss_left + 3}] $bus_bottom [expr {$vss_right - 3}] [expr {$bus_top + 2}]
    diff_paint $side metal7 $vss_left 0 $vss_right [expr {$row_y + $vss_bottom + 1}]

    # vdd along the bus to the left spine, which runs up to the row's vdd rail
    lassign $bias_pad(vdd) left right
    set left  [expr {$bias_x + $left}]
    set right [expr {$bias_x + $right}]
    diff_paint $side metal2 $left $pad_bottom $right $bus_top
    diff_stack $side 2 3 $left $bus_bottom $right $bus_top
    diff_paint $side metal3 $vdd_left $bus_bottom $right $bus_top
    diff_stack $side 3 7 $vdd_left $bus_bottom $vdd_right $bus_top
    diff_paint $side metal7 $vdd_left 0 $vdd_right [expr {$row_y + $vdd_top}]
    diff_paint $side metal7 $vdd_left [expr {$row_y + $vdd_bottom}] 0.5 [expr {$row_y + $vdd_top}]

    # vb2 along the bus to the right riser, then up to the vb2 rail
    lassign $bias_pad(vb2) left right
    set left  [expr {$bias_x + $left}]
    set right [expr {$bias_x + $right}]
    diff_paint $side metal2 $left $pad_bottom $right $bus_top
    diff_stack $side 2 3 $left $bus_bottom $right $bus_top
    diff_paint $side metal3 $left $bus_bottom $vb2_right $bus_top
    diff_stack $side 3 7 $vb2_left $bus_bottom $vb2_right $bus_top
    diff_paint $side metal7 $vb2_left $bus_bottom $vb2_right [expr {$row_y + $vb2_top}]
    diff_paint $side metal7 [expr {$row - 0.5}] [expr {$row_y + $vb2_bottom}] $vb2_right [expr {$row_y + $vb2_top}]

    # vline out to the left edge
    diff_paint $side metal2 $vdd_left [expr {$bias_y + $line_low - 1.0}] [expr {$bias_x + 0.5}] \
        [expr {$bias_y + $line_low + 1.0}]

    # The decap's vdd bar is led out on Metal2 to TopMetal1 to the vdd spine,
    # its cuts kept off the bar because cuts of two cells that overlap merge
    # off grid
    lassign $decap_vdd left bottom right top
    set bottom [expr {$decap_y + $bottom}]
    set top    [expr {$decap_y + $top}]
    foreach layer {metal2 metal3 metal4 metal5 metal6} {
        diff_paint $side $layer $vdd_left $bottom [expr {$decap_x + $left + 1}] $top
    }
    diff_stack $side 2 5 $vdd_left $bottom $vdd_right $top
    diff_paint $side via5 [expr {$vdd_left + 0.32}] [expr {$bottom + 0.32}] \
        [expr {$vdd_right - 0.32}] [expr {$top - 0.32}]
    diff_paint $side via6 $vdd_left $bottom $vdd_right $top

    # The decap's vss strips run out to columns up to the vss rail, 5 um from
    # the vdd spine and the vb2 riser (TM2.bR), each under 30 um wide (Slt.c)
    set columns [list [expr {$vdd_right + 5}] 22  27 50  434 454.5  459.5 $row]
    foreach strip $decap_vss {
        lassign $strip left bottom right top
        diff_paint $side metal7 [lindex $columns 0] [expr {$decap_y + $bottom}] $row [expr {$decap_y + $top}]
    }
    set bottom [expr {$decap_y + [lindex $decap_vss 0 1]}]
    foreach {left right} $columns {
        diff_paint $side metal7 $left $bottom $right [expr {$row_y + $vss_bottom + 1}]
    }
}

# ------------------------------------------------------------------------------
# Shared bias
# ------------------------------------------------------------------------------
# The reference takes replica A's frame, so their buses meet as in the
# single-ended core. Metal3 jumpers across the centre line carry pbias on to
# replica B and join both replicas' vb1 and vb2 columns. Each reaches 1 um
# past the foot of the vb2 column, the highest of the three.
gain_cell_place reference $bias_x $bias_y
set reach [expr {$bias_y + $bias_frame(row_a) + $bias_size(mirror_w) / 2.0 + 1.3}]
foreach {column width} {pbias_x 1.0  vb1_x 3.0  vb2_x 3.0} {
    set left [expr {$bias_x + $bias_frame($column)}]
    gain_cell_paint metal3 $left [expr {-$reach}] [expr {$left + $width}] $reach
}

# ------------------------------------------------------------------------------
# Replica probes
# ------------------------------------------------------------------------------
# The two replicas are interchangeable in the schematic, so lvs names none of
# their inner nets. Labels on the core's own paint name them for the benches.
foreach side {1 -1} replica {xrepa xrepb} {
    foreach probe [replica_probes] {
        lassign $probe net layer x1 y1 x2 y2
        set box [diff_box $side [expr {$bias_x + $x1}] [expr {$bias_y + $y1}] \
            [expr {$bias_x + $x2}] [expr {$bias_y + $y2}]]
        gain_cell_paint $layer {*}$box
        box values {*}$box
        label ${replica}_$net c $layer
    }
}

# ------------------------------------------------------------------------------
# Ports, labelled on the core's own paint
# ------------------------------------------------------------------------------
array set tab {
    b1  {33      36.5}
    x1  {39.075  48.325}
    l2  {100     104.5}
    c2  {67.575  86.075}
}
set top [expr {$row_y + $gain_cell_height}]
set index 1
foreach port {b1 x1 l2 c2} {
    lassign $tab($port) left right
    foreach side {1 -1} half {p n} {
        for {set k 0} {$k < 3} {incr k} {
            set x [expr {$k * $pitch}]
            set box [diff_box $side [expr {$x + $left}] [expr {$top - 1}] [expr {$x + $right}] $top]
            gain_cell_paint metal7 {*}$box
            gain_cell_port ${port}${half}_[expr {$k + 1}] $index metal7 {*}$box
            incr index
        }
    }
}
foreach side {1 -1} half {p n} {
    set box [diff_box $side $vdd_left [expr {$bias_y + $line_low - 1.0}] [expr {$vdd_left + 2}] \
        [expr {$bias_y + $line_low + 1.0}]]
    gain_cell_port vline_$half $index metal2 {*}$box
    incr index
}
gain_cell_port vdd $index metal7 $vdd_left -1 $vdd_right 1
incr index
gain_cell_port vss $index metal7 $vss_left -1 $vss_right 1

gds write $core_out
quit -noprompt
