#==============================================================================
# laiclamp_timer.tcl   R-C timer leaf, drawn in Magic
#==============================================================================

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------

# The schematic of laiclamp_timer holds the same devices, so a change here
# is made there too.  Lengths and widths in um; mim_cover is the top plate
# contact's share of each MIM unit, in percent.
array set ::laiclamp_timer_size {
    segments            17
    segment_w           1.41
    segment_l           27.1
    mim_side            15.1
    mim_columns         2
    mim_rows            2
    mim_cover           20

    rail_w              2.0
}

#------------------------------------------------------------------------------
# laiclamp_timer
#------------------------------------------------------------------------------

# Resistor segments in one guard ring, joined in a meander by metal1, with
# the MIM array over them.  The bottom plates merge on metal3 into the VSS
# strap, and the top plates are joined by a metal4 bar above the array and
# brought down to RC at the right edge.
proc draw_laiclamp_timer {} {
    upvar #0 ::laiclamp_timer_size size
    namespace upvar ::laiclamp_draw margin margin res_space res_space \
        res_ring_x res_ring_x res_ring_y res_ring_y res_pad res_pad \
        mim_end mim_end mim_space mim_space mim_stub mim_stub
    set cell laiclamp_timer
    load $cell
    set rail $size(rail_w)

    #--------------------------------------------------------------------------
    # Resistor segments
    #--------------------------------------------------------------------------

    set segments $size(segments)
    set length   $size(segment_l)
    set res_w    $size(segment_w)
    set res_pitch [expr {$res_w + $res_space}]
    if {$segments < 2} {
        error "the timer resistor needs two segments or more, since its ends leave from different segments"
    }
    set ring_x [expr {($segments - 1) * $res_pitch / 2.0 + $res_w / 2.0 + $res_ring_x}]
    set ring_y [expr {$length / 2.0 + $res_ring_y}]
    set res_x 0.2
    set res_y [expr {$rail + 0.3}]
    lassign [laiclamp_draw::place [laiclamp_draw::res_device $res_w] ${cell}_res \
                 $res_x $res_y [expr {2 * ($ring_x + $margin)}] \
                 [expr {2 * ($ring_y + $margin)}] \
                 [list l $length nx $segments guard 1 viagb 100]] \
        - - - res_top
    set cx [expr {$res_x + $margin + $ring_x}]
    set cy [expr {$res_y + $margin + $ring_y}]
    set xs {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend xs [expr {$cx + ($k - ($segments - 1) / 2.0) * $res_pitch}]
    }
    lassign $res_pad pad_in pad_out
    set pad_in  [expr {$length / 2.0 + $pad_in}]
    set pad_out [expr {$length / 2.0 + $pad_out}]

    # Meander joints, bottom ends first
    for {set k 0} {$k < $segments - 1} {incr k} {
        set side [expr {$k % 2 ? 1 : -1}]
        set y1 [expr {$cy + $side * $pad_in}]
        set y2 [expr {$cy + $side * $pad_out}]
        laiclamp_draw::rect metal1 [expr {[lindex $xs $k] - 0.125}] [expr {min($y1, $y2)}] \
            [expr {[lindex $xs $k+1] + 0.125}] [expr {max($y1, $y2)}]
    }

    # Free ends: the first segment's top end goes to VDD, the last one's
    # free end to RC
    set top_via_y [expr {$cy + $pad_out - 0.75}]
    set x_vdd [lindex $xs 0]
    laiclamp_draw::via via1 [expr {$x_vdd - 0.13}] $top_via_y \
        [expr {$x_vdd + 0.13}] [expr {$top_via_y + 0.6}]
    set x_rc [lindex $xs end]
    set rc_side [expr {$segments % 2 ? -1 : 1}]
    if {$rc_side > 0} {
        set rc_via_y $top_via_y
    } else {
        set rc_via_y [expr {$cy - $pad_out + 0.15}]
    }
    laiclamp_draw::via via1 [expr {$x_rc - 0.13}] $rc_via_y \
        [expr {$x_rc + 0.13}] [expr {$rc_via_y + 0.6}]

    # Guard ring to VSS
    set tie_y [expr {$cy - $ring_y}]
    laiclamp_draw::via via1 [expr {[lindex $xs 0] - 0.2}] [expr {$tie_y - 0.13}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$tie_y + 0.13}]
    laiclamp_draw::rect metal2 [expr {[lindex $xs 0] - 0.3}] 0 \
        [expr {[lindex $xs end] + 0.3}] [expr {$tie_y + 0.18}]

    #--------------------------------------------------------------------------
    # MIM array
    #--------------------------------------------------------------------------

    set side    $size(mim_side)
    set columns $size(mim_columns)
    set rows    $size(mim_rows)
    set unit_w  [expr {$side + $mim_end}]
    set unit_h  [expr {$side + 0.4}]
    set plate_w [expr {$columns * $unit_w + ($columns - 1) * $mim_space}]
    set plate_h [expr {$rows * $unit_h + ($rows - 1) * $mim_space}]
    set stub    [expr {$rows > 1 ? $mim_stub : 0.0}]

    # The top plate contact covers a centre strip of each unit.  Magic counts
    # metal4 over the bottom plate as wiring capacitance on top of the MIM's
    # own, about 21 fF a unit at full cover, which the MIM model already holds.
    # The resistor below runs on metal1 and metal2 only, under the bottom
    # plate on VSS.
    set mim_x   0.0
    set mim_y   [expr {$rail - $stub}]
    laiclamp_draw::place sky130_fd_pr__cap_mim_m3_1 ${cell}_mim $mim_x $mim_y \
        $plate_w [expr {$plate_h + 2 * $stub}] \
        [list w $side l $side nx $columns ny $rows ccov $size(mim_cover)]
    set plate_x1 $mim_x
    set plate_x2 [expr {$mim_x + $plate_w}]
    set plate_y2 [expr {$rail + $plate_h}]

    # Bottom plates merged into the VSS strap
    laiclamp_draw::rect metal3 $plate_x1 0 $plate_x2 $plate_y2

    # Top plates: each column's metal4 run lifted past the bottom plate
    # contacts, then one bar across
    set bar_y1 [expr {$plate_y2 + $mim_stub + 0.3}]
    set bar_y2 [expr {$bar_y1 + 0.6}]
    set stack_x1 [expr {$plate_x2 + 0.4}]
    set stack_x2 [expr {$stack_x1 + 1.2}]
    set first_column 0
    for {set i 0} {$i < $columns} {incr i} {
        set xc [expr {$plate_x1 + $i * ($unit_w + $mim_space) + 0.2 + $side / 2.0}]
        if {$i == 0} {set first_column $xc}
        laiclamp_draw::rect metal4 [expr {$xc - 0.26}] [expr {$rail + $side / 2.0}] \
            [expr {$xc + 0.26}] $bar_y2
    }
    laiclamp_draw::rect metal4 [expr {$first_column - 0.26}] $bar_y1 $stack_x2 $bar_y2

    #--------------------------------------------------------------------------
    # RC
    #--------------------------------------------------------------------------

    # metal2 from the last segment under the array's top edge to a metal3
    # tab at the right edge, which meets the metal4 bar
    set run_y1 [expr {$rc_side > 0 ? $top_via_y : $rc_via_y}]
    set run_y2 [expr {$run_y1 + 0.6}]
    laiclamp_draw::rect metal2 [expr {$x_rc - 0.18}] $run_y1 $stack_x2 $run_y2
    laiclamp_draw::rect metal3 $stack_x1 $run_y1 $stack_x2 $bar_y2
    laiclamp_draw::via via2 [expr {$stack_x1 + 0.1}] [expr {$run_y1 + 0.1}] \
        [expr {$stack_x2 - 0.1}] [expr {$run_y2 - 0.1}]
    laiclamp_draw::via via3 [expr {$stack_x1 + 0.1}] [expr {$bar_y1 + 0.1}] \
        [expr {$stack_x2 - 0.1}] [expr {$bar_y2 - 0.1}]
    set width $stack_x2
    laiclamp_draw::port_rect RC metal3 $stack_x1 $run_y1 $stack_x2 $bar_y2

    #--------------------------------------------------------------------------
    # Straps
    #--------------------------------------------------------------------------

    set vdd_y [expr {max($res_top, $bar_y2) + 0.3}]
    set height [expr {$vdd_y + $rail}]
    laiclamp_draw::rect metal2 [expr {$x_vdd - 0.18}] $top_via_y \
        [expr {$x_vdd + 0.18}] $vdd_y
    laiclamp_draw::straps $width $rail VSS VDD $vdd_y $height

    return [laiclamp_draw::report $cell [list \
        "straps VDD and VSS on metal2 and metal3, [format %.3f $rail] um wide each"]]
}
