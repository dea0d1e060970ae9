#==============================================================================
# timer_driver.tcl   R-C timer and trigger driver leaves of laiclamp
#==============================================================================

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------

# The schematics of laiclamp_timer and laiclamp_driver hold the same devices,
# so a change here is made there too.  Lengths and widths are in um, MOS
# widths being totals over the fingers; timer_mim_cover is the top plate
# contact's share of each MIM unit, in percent.
array set ::laiclamp_trigger_size {
    timer_segments      4
    timer_segment_l     28.35
    timer_mim_side      15.32
    timer_mim_columns   2
    timer_mim_rows      2
    timer_mim_cover     20

    inv1_p_w            80
    inv1_p_nf           16
    inv1_p_l            0.18
    inv1_n_w            10
    inv1_n_nf           2
    inv1_n_l            0.15
    inv2_n_w            40
    inv2_n_nf           8
    inv2_n_l            0.18
    inv2_p_w            8
    inv2_p_nf           2
    inv2_p_l            0.18

    rail_w              2.0
    output_w            2.0
    driver_room_w       4.0
    damping_l           5.06
}

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

namespace eval laiclamp_trigger {

    # Offsets of the kit's generators for the devices drawn here.  place
    # checks every device's outline against them, so a device that the
    # generator cut or resized stops the script.
    variable margin        0.265                  ;# well beyond the ring centre line
    variable mos_ring_x    0.57                   ;# ring centre beyond the outer strip
    variable mos_ring_y    {nfet 0.785 pfet 0.83} ;# ring centre beyond the finger end
    variable mos_gate_y    {nfet 0.275 pfet 0.32} ;# gate contact beyond the finger end
    variable res_pitch     0.83                   ;# segment pitch
    variable res_ring_x    0.74                   ;# ring centre beyond the outer segment
    variable res_ring_y    2.645                  ;# ring centre beyond the segment end
    variable res_pad       {-0.055 2.05}          ;# end contact metal1 from the segment end
    variable mim_end       1.86                   ;# bottom plate contact column and edges
    variable mim_space     1.2                    ;# between units
    variable mim_stub      0.6                    ;# top plate metal4 beyond the array

    # Ports of the cell being drawn, for its report
    variable ports         {}
}

proc laiclamp_trigger::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc laiclamp_trigger::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Via with its metal enclosures, from the kit's own drawing procedures
proc laiclamp_trigger::via {kind x1 y1 x2 y2} {
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
        error "$kind at ($x1, $y1) is smaller than $least um"
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    sky130::${kind}_draw
}

proc laiclamp_trigger::port_rect {name layer x1 y1 x2 y2} {
    variable ports
    lappend ports [list $name $layer $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name class inout
    port $name use [expr {$name in {VDD VSS} ? "power" : "signal"}]
}

# Plain label on an inner net, for probes
proc laiclamp_trigger::label_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Outline of the selection in um, whatever units the session shows
proc laiclamp_trigger::selected {} {
    set style [lindex [units] 0]
    units default
    set outline [select bbox]
    units $style
    return [lmap value $outline {expr {[magic::i2u $value]}}]
}

# Generator device with its outline's lower left corner at (x, y).  Stops
# when the outline differs from the size expected, which is how a cut or
# resized device shows.
proc laiclamp_trigger::place {device instance x y width height parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$device $instance {*}$parameters
    select cell $instance
    lassign [selected] x1 y1 x2 y2
    if {abs(($x2 - $x1) - $width) > 0.006 || abs(($y2 - $y1) - $height) > 0.006} {
        error [format "%s is %.3f x %.3f um, not %.3f x %.3f um" $instance \
                   [expr {$x2 - $x1}] [expr {$y2 - $y1}] $width $height]
    }
    move e [expr {round(($x - $x1) * 200)}]i
    move n [expr {round(($y - $y1) * 200)}]i
    select clear
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

#------------------------------------------------------------------------------
# MOS with gate bars and source-drain bands
#------------------------------------------------------------------------------

# Width and height of a generator MOS with its guard ring
proc laiclamp_trigger::mos_size {type w l nf} {
    variable margin
    variable mos_ring_x
    variable mos_ring_y
    set pitch [expr {max(0.48, $l + 0.29)}]
    set finger [expr {double($w) / $nf}]
    return [list [expr {$nf * $pitch + 2 * ($mos_ring_x + $margin)}] \
                 [expr {$finger + 2 * ([dict get $mos_ring_y $type] + $margin)}]]
}

# Draws one device in its guard ring, tied on the side given (top or bottom).
# Both rows of gate contacts are joined by metal1 bars that run out to the
# left, to gate_x.  bands lists, from top to bottom, the metal2 bands over
# the source-drain strips, each as {net strips}; a via1 column joins every
# strip to its band.  Returns the device's geometry as a dict.
proc laiclamp_trigger::mos {type instance x y w l nf tie gate_x bands} {
    variable margin
    variable mos_ring_x
    variable mos_ring_y
    variable mos_gate_y

    lassign [mos_size $type $w $l $nf] width height
    set finger [expr {double($w) / $nf}]
    set via_side [expr {$tie eq "top" ? "viagt" : "viagb"}]
    set outline [place sky130_fd_pr__${type}_01v8 $instance $x $y $width $height \
                     [list w $finger l $l nf $nf guard 1 $via_side 100]]

    set pitch [expr {max(0.48, $l + 0.29)}]
    set ring_x [expr {$nf * $pitch / 2.0 + $mos_ring_x}]
    set ring_y [expr {$finger / 2.0 + [dict get $mos_ring_y $type]}]
    set cx [expr {$x + $margin + $ring_x}]
    set cy [expr {$y + $margin + $ring_y}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set first [lindex $strips 0]
    set last  [lindex $strips end]

    # Gate bars over both contact rows
    set gate_y [expr {$finger / 2.0 + [dict get $mos_gate_y $type]}]
    set gate_right [expr {$last - $pitch / 2.0 + 0.145}]
    foreach side {1 -1} {
        set yc [expr {$cy + $side * $gate_y}]
        rect metal1 $gate_x [expr {$yc - 0.115}] $gate_right [expr {$yc + 0.115}]
    }

    # Source-drain bands
    set count [llength $bands]
    set low  [expr {$cy - $finger / 2.0 + 0.15}]
    set high [expr {$cy + $finger / 2.0 - 0.15}]
    set band_h [expr {($high - $low - ($count - 1) * 0.4) / $count}]
    set band_y {}
    set top $high
    foreach band $bands {
        lassign $band net picked
        set bottom [expr {$top - $band_h}]
        rect metal2 [expr {$first - 0.2}] $bottom [expr {$last + 0.2}] $top
        for {set k 0} {$k <= $nf} {incr k} {
            if {$picked eq "even" && $k % 2 == 0 || $picked eq "odd" && $k % 2 == 1 ||
                $k in $picked} {
                set xs [lindex $strips $k]
                via via1 [expr {$xs - 0.13}] [expr {$bottom + 0.05}] \
                         [expr {$xs + 0.13}] [expr {$top - 0.05}]
            }
        }
        dict set band_y $net [list $bottom $top]
        set top [expr {$bottom - 0.4}]
    }

    # Guard ring tie, under the band that reaches the rail
    set tie_y [expr {$tie eq "top" ? $cy + $ring_y : $cy - $ring_y}]
    via via1 $first [expr {$tie_y - 0.13}] $last [expr {$tie_y + 0.13}]

    return [dict create outline $outline cx $cx cy $cy first $first last $last \
                tie_y $tie_y bands $band_y \
                gate_top [expr {$cy + $gate_y + 0.115}] \
                gate_bottom [expr {$cy - $gate_y - 0.115}]]
}

#------------------------------------------------------------------------------
# laiclamp_timer
#------------------------------------------------------------------------------

# Resistor segments on the left in one guard ring, joined in a meander by
# metal1.  MIM array on the right, bottom plates merged on metal3 into the
# VSS strap, top plates joined by a metal4 bar above the array and brought
# down to RC at the right edge.
proc draw_laiclamp_timer {} {
    upvar #0 ::laiclamp_trigger_size size
    namespace upvar ::laiclamp_trigger margin margin res_pitch res_pitch \
        res_ring_x res_ring_x res_ring_y res_ring_y res_pad res_pad \
        mim_end mim_end mim_space mim_space mim_stub mim_stub
    set cell laiclamp_timer
    load $cell
    set rail $size(rail_w)

    #--------------------------------------------------------------------------
    # Resistor segments
    #--------------------------------------------------------------------------

    set segments $size(timer_segments)
    set length   $size(timer_segment_l)
    if {$segments < 2} {
        error "the timer resistor needs two segments or more, since its ends leave from different segments"
    }
    set ring_x [expr {($segments - 1) * $res_pitch / 2.0 + $res_ring_x}]
    set ring_y [expr {$length / 2.0 + $res_ring_y}]
    set res_x 0.2
    set res_y [expr {$rail + 0.3}]
    lassign [laiclamp_trigger::place sky130_fd_pr__res_high_po_0p35 ${cell}_res \
                 $res_x $res_y [expr {2 * ($ring_x + $margin)}] \
                 [expr {2 * ($ring_y + $margin)}] \
                 [list l $length nx $segments guard 1 viagb 100]] \
        - - res_right res_top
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
        laiclamp_trigger::rect metal1 [expr {[lindex $xs $k] - 0.125}] [expr {min($y1, $y2)}] \
            [expr {[lindex $xs $k+1] + 0.125}] [expr {max($y1, $y2)}]
    }

    # Free ends: the first segment's top end goes to VDD, the last one's
    # free end to RC
    set top_via_y [expr {$cy + $pad_out - 0.75}]
    set x_vdd [lindex $xs 0]
    laiclamp_trigger::via via1 [expr {$x_vdd - 0.13}] $top_via_y \
        [expr {$x_vdd + 0.13}] [expr {$top_via_y + 0.6}]
    set x_rc [lindex $xs end]
    set rc_side [expr {$segments % 2 ? -1 : 1}]
    if {$rc_side > 0} {
        set rc_via_y $top_via_y
    } else {
        set rc_via_y [expr {$cy - $pad_out + 0.15}]
    }
    laiclamp_trigger::via via1 [expr {$x_rc - 0.13}] $rc_via_y \
        [expr {$x_rc + 0.13}] [expr {$rc_via_y + 0.6}]

    # Guard ring to VSS
    set tie_y [expr {$cy - $ring_y}]
    laiclamp_trigger::via via1 [expr {[lindex $xs 0] - 0.2}] [expr {$tie_y - 0.13}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$tie_y + 0.13}]
    laiclamp_trigger::rect metal2 [expr {[lindex $xs 0] - 0.3}] 0 \
        [expr {[lindex $xs end] + 0.3}] [expr {$tie_y + 0.18}]

    #--------------------------------------------------------------------------
    # MIM array
    #--------------------------------------------------------------------------

    set side    $size(timer_mim_side)
    set columns $size(timer_mim_columns)
    set rows    $size(timer_mim_rows)
    set unit_w  [expr {$side + $mim_end}]
    set unit_h  [expr {$side + 0.4}]
    set plate_w [expr {$columns * $unit_w + ($columns - 1) * $mim_space}]
    set plate_h [expr {$rows * $unit_h + ($rows - 1) * $mim_space}]
    set stub    [expr {$rows > 1 ? $mim_stub : 0.0}]

    # The top plate contact covers a centre strip of each unit.  Magic counts
    # metal4 over the bottom plate as wiring capacitance on top of the MIM's
    # own, about 21 fF a unit at full cover, which the MIM model already holds.
    set mim_x   [expr {$res_right + 0.5}]
    set mim_y   [expr {$rail - $stub}]
    laiclamp_trigger::place sky130_fd_pr__cap_mim_m3_1 ${cell}_mim $mim_x $mim_y \
        $plate_w [expr {$plate_h + 2 * $stub}] \
        [list w $side l $side nx $columns ny $rows ccov $size(timer_mim_cover)]
    set plate_x1 $mim_x
    set plate_x2 [expr {$mim_x + $plate_w}]
    set plate_y2 [expr {$rail + $plate_h}]

    # Bottom plates merged into the VSS strap
    laiclamp_trigger::rect metal3 $plate_x1 0 $plate_x2 $plate_y2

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
        laiclamp_trigger::rect metal4 [expr {$xc - 0.26}] [expr {$rail + $side / 2.0}] \
            [expr {$xc + 0.26}] $bar_y2
    }
    laiclamp_trigger::rect metal4 [expr {$first_column - 0.26}] $bar_y1 $stack_x2 $bar_y2

    #--------------------------------------------------------------------------
    # RC
    #--------------------------------------------------------------------------

    # metal2 from the last segment under the array's top edge to a metal3
    # tab at the right edge, which meets the metal4 bar
    set run_y1 [expr {$rc_side > 0 ? $top_via_y : $rc_via_y}]
    set run_y2 [expr {$run_y1 + 0.6}]
    laiclamp_trigger::rect metal2 [expr {$x_rc - 0.18}] $run_y1 $stack_x2 $run_y2
    laiclamp_trigger::rect metal3 $stack_x1 $run_y1 $stack_x2 $bar_y2
    laiclamp_trigger::via via2 [expr {$stack_x1 + 0.1}] [expr {$run_y1 + 0.1}] \
        [expr {$stack_x2 - 0.1}] [expr {$run_y2 - 0.1}]
    laiclamp_trigger::via via3 [expr {$stack_x1 + 0.1}] [expr {$bar_y1 + 0.1}] \
        [expr {$stack_x2 - 0.1}] [expr {$bar_y2 - 0.1}]
    set width $stack_x2
    laiclamp_trigger::port_rect RC metal3 $stack_x1 $run_y1 $stack_x2 $bar_y2

    #--------------------------------------------------------------------------
    # Straps
    #--------------------------------------------------------------------------

    set vdd_y [expr {max($res_top, $bar_y2) + 0.3}]
    set height [expr {$vdd_y + $rail}]
    laiclamp_trigger::rect metal2 [expr {$x_vdd - 0.18}] $top_via_y \
        [expr {$x_vdd + 0.18}] $vdd_y
    foreach {net y1 y2} [list VSS 0 $rail VDD $vdd_y $height] {
        laiclamp_trigger::rect metal2 0 $y1 $width $y2
        laiclamp_trigger::via via2 0.2 [expr {$y1 + 0.3}] [expr {$width - 0.2}] [expr {$y2 - 0.3}]
        laiclamp_trigger::port_rect $net metal3 0 $y1 $width $y2
    }

    return [laiclamp_trigger::report $cell [list \
        "straps VDD and VSS on metal2 and metal3, [format %.3f $rail] um wide each"]]
}

#------------------------------------------------------------------------------
# laiclamp_driver
#------------------------------------------------------------------------------

# inv1 on the left (P1 over the stacked N1), inv2 in the middle (P2 over N2),
# the T2 damping resistor on the right.  RC enters on the left; T1 and T2I
# run right on wide metal3 through a channel between the PMOS and NMOS rows,
# and T2 leaves the resistor low on the right edge.
proc draw_laiclamp_driver {} {
    upvar #0 ::laiclamp_trigger_size size
    set cell laiclamp_driver
    load $cell
    set rail $size(rail_w)
    set wide $size(output_w)

    #--------------------------------------------------------------------------
    # Floorplan
    #--------------------------------------------------------------------------

    # The two stacked inv1 NMOS share one diffusion whose strips run VSS NS1
    # T1 NS1 VSS and so on, so each half of the fingers is one device.
    set n1_nf [expr {2 * $size(inv1_n_nf)}]
    set n1_w  [expr {2 * $size(inv1_n_w)}]
    set n1_bands {}
    foreach {net remainder} {T1 2 NS1 1 VSS 0} {
        set strips {}
        for {set k 0} {$k <= $n1_nf} {incr k} {
            if {$k % 4 == $remainder || $net eq "NS1" && $k % 2 == 1} {
                lappend strips $k
            }
        }
        lappend n1_bands [list $net $strips]
    }
    lassign [laiclamp_trigger::mos_size pfet $size(inv1_p_w) $size(inv1_p_l) $size(inv1_p_nf)] p1_w p1_h
    lassign [laiclamp_trigger::mos_size nfet $n1_w $size(inv1_n_l) $n1_nf] n1_wd n1_h
    lassign [laiclamp_trigger::mos_size pfet $size(inv2_p_w) $size(inv2_p_l) $size(inv2_p_nf)] p2_w p2_h
    lassign [laiclamp_trigger::mos_size nfet $size(inv2_n_w) $size(inv2_n_l) $size(inv2_n_nf)] n2_w n2_h

    set rc_x1    0.45
    set rc_x2    [expr {$rc_x1 + 0.4}]
    set inv1_x   1.5
    set link_x1  [expr {$inv1_x + max($p1_w, $n1_wd) + 0.4}]
    set link_x2  [expr {$link_x1 + 0.4}]
    set inv2_x   [expr {$link_x2 + 0.75}]
    set t2_x1    [expr {$inv2_x + max($p2_w, $n2_w) + 0.4}]
    set t2_x2    [expr {$t2_x1 + 1.5}]
    set width    [expr {$t2_x2 + 0.4 + $size(driver_room_w)}]

    set nrow_y   [expr {$rail + 0.3}]
    set t1_y1    [expr {$nrow_y + max($n1_h, $n2_h) + 0.4}]
    set t1_y2    [expr {$t1_y1 + $wide}]
    set t2_y1    [expr {$t1_y2 + 0.4}]
    set t2_y2    [expr {$t2_y1 + $wide}]
    set prow_y   [expr {$t2_y2 + 0.4}]
    set prow_top [expr {$prow_y + max($p1_h, $p2_h)}]
    set vdd_y    [expr {$prow_top + 0.3}]
    set height   [expr {$vdd_y + $rail}]

    #--------------------------------------------------------------------------
    # Devices
    #--------------------------------------------------------------------------

    set p1 [laiclamp_trigger::mos pfet ${cell}_p1 $inv1_x [expr {$prow_top - $p1_h}] \
                $size(inv1_p_w) $size(inv1_p_l) $size(inv1_p_nf) top $rc_x1 \
                {{VDD even} {T1 odd}}]
    set n1 [laiclamp_trigger::mos nfet ${cell}_n1 $inv1_x $nrow_y \
                $n1_w $size(inv1_n_l) $n1_nf bottom $rc_x1 $n1_bands]
    set p2 [laiclamp_trigger::mos pfet ${cell}_p2 $inv2_x [expr {$prow_top - $p2_h}] \
                $size(inv2_p_w) $size(inv2_p_l) $size(inv2_p_nf) top $link_x1 \
                {{VDD even} {T2 odd}}]
    set n2 [laiclamp_trigger::mos nfet ${cell}_n2 $inv2_x $nrow_y \
                $size(inv2_n_w) $size(inv2_n_l) $size(inv2_n_nf) bottom $link_x1 \
                {{T2 odd} {VSS even}}]

    # One n-well over both PMOS, since they sit closer than the well spacing
    set p1_out [dict get $p1 outline]
    set p2_out [dict get $p2 outline]
    laiclamp_trigger::rect nwell [expr {[lindex $p1_out 2] - 0.3}] [lindex $p2_out 1] \
        [expr {[lindex $p2_out 0] + 0.3}] [lindex $p2_out 3]

    #--------------------------------------------------------------------------
    # Supplies
    #--------------------------------------------------------------------------

    foreach device [list $p1 $p2] {
        lassign [dict get $device bands VDD] - band_top
        laiclamp_trigger::rect metal2 [expr {[dict get $device first] - 0.2}] $band_top \
            [expr {[dict get $device last] + 0.2}] $vdd_y
    }
    foreach device [list $n1 $n2] {
        lassign [dict get $device bands VSS] band_bottom
        laiclamp_trigger::rect metal2 [expr {[dict get $device first] - 0.2}] $rail \
            [expr {[dict get $device last] + 0.2}] $band_bottom
    }
    foreach {net y1 y2} [list VSS 0 $rail VDD $vdd_y $height] {
        laiclamp_trigger::rect metal2 0 $y1 $width $y2
        laiclamp_trigger::via via2 0.2 [expr {$y1 + 0.3}] [expr {$width - 0.2}] [expr {$y2 - 0.3}]
        laiclamp_trigger::port_rect $net metal3 0 $y1 $width $y2
    }

    #--------------------------------------------------------------------------
    # RC to the inv1 gates
    #--------------------------------------------------------------------------

    laiclamp_trigger::rect metal1 $rc_x1 [dict get $n1 gate_bottom] $rc_x2 [dict get $p1 gate_top]
    laiclamp_trigger::rect metal2 [expr {$rc_x1 - 0.1}] $t2_y1 1.3 $t2_y2
    laiclamp_trigger::via via1 [expr {$rc_x1 + 0.07}] [expr {$t2_y1 + 0.2}] \
        [expr {$rc_x2 - 0.07}] [expr {$t2_y1 + 0.8}]
    laiclamp_trigger::via via2 [expr {$rc_x1}] [expr {$t2_y2 - 0.8}] \
        1.2 [expr {$t2_y2 - 0.2}]
    laiclamp_trigger::port_rect RC metal3 0 $t2_y1 1.3 $t2_y2

    #--------------------------------------------------------------------------
    # T1: inv1 drains, inv2 gates, right edge
    #--------------------------------------------------------------------------

    lassign [dict get $p1 bands T1] p1_drain
    laiclamp_trigger::rect metal2 [expr {[dict get $p1 first] - 0.2}] $t1_y1 \
        [expr {[dict get $p1 last] + 0.2}] $p1_drain
    lassign [dict get $n1 bands T1] - n1_drain
    laiclamp_trigger::rect metal2 [expr {[dict get $n1 first] - 0.2}] $n1_drain \
        [expr {[dict get $n1 last] + 0.2}] $t1_y2
    laiclamp_trigger::rect metal3 [expr {[dict get $p1 first] - 0.2}] $t1_y1 $width $t1_y2
    laiclamp_trigger::via via2 [dict get $p1 first] [expr {$t1_y1 + 0.2}] \
        [dict get $p1 last] [expr {$t1_y2 - 0.2}]

    laiclamp_trigger::rect metal1 $link_x1 [dict get $n2 gate_bottom] $link_x2 [dict get $p2 gate_top]
    laiclamp_trigger::rect metal2 [expr {$link_x1 - 0.1}] $t1_y1 [expr {$link_x2 + 0.1}] $t1_y2
    laiclamp_trigger::via via1 [expr {$link_x1 + 0.07}] [expr {$t1_y1 + 0.2}] \
        [expr {$link_x2 - 0.07}] [expr {$t1_y1 + 0.8}]
    laiclamp_trigger::via via2 [expr {$link_x1 + 0.06}] [expr {$t1_y2 - 0.8}] \
        [expr {$link_x2 - 0.06}] [expr {$t1_y2 - 0.2}]
    laiclamp_trigger::port_rect T1 metal3 [expr {$width - 1.0}] $t1_y1 $width $t1_y2

    #--------------------------------------------------------------------------
    # T2: inv2 drains, damping resistor, right edge
    #--------------------------------------------------------------------------

    # The resistor stands upright right of inv2, its top end under the T2I
    # run and its bottom end joined to the T2 port low on the right edge.
    namespace upvar ::laiclamp_trigger margin margin res_ring_x res_ring_x \
        res_ring_y res_ring_y res_pad res_pad
    set length $size(damping_l)
    set res_x  [expr {$t2_x2 + 1.4}]
    set res_cy [expr {($t2_y1 + $t2_y2) / 2.0 - $length / 2.0 - 1.6}]
    set res_y  [expr {$res_cy - $length / 2.0 - $res_ring_y - $margin}]
    laiclamp_trigger::place sky130_fd_pr__res_high_po_0p35 ${cell}_damping \
        $res_x $res_y [expr {2 * ($res_ring_x + $margin)}] \
        [expr {$length + 2 * ($res_ring_y + $margin)}] \
        [list l $length nx 1 guard 1 viagb 100]
    set res_cx [expr {$res_x + $margin + $res_ring_x}]
    set pad_out [expr {$length / 2.0 + [lindex $res_pad 1]}]
    set top_via_y    [expr {$res_cy + $pad_out - 0.75}]
    set bottom_via_y [expr {$res_cy - $pad_out + 0.15}]

    lassign [dict get $p2 bands T2] p2_y1 p2_y2
    lassign [dict get $n2 bands T2] n2_y1 n2_y2
    laiclamp_trigger::rect metal2 [dict get $p2 last] $p2_y1 $t2_x2 $p2_y2
    laiclamp_trigger::rect metal2 [dict get $n2 last] $n2_y1 $t2_x2 $n2_y2
    laiclamp_trigger::rect metal2 $t2_x1 $n2_y1 $t2_x2 $p2_y2
    laiclamp_trigger::rect metal3 $t2_x1 $t2_y1 [expr {$res_cx + 0.5}] $t2_y2
    laiclamp_trigger::via via2 [expr {$t2_x1 + 0.2}] [expr {$t2_y1 + 0.2}] \
        [expr {$t2_x2 - 0.2}] [expr {$t2_y2 - 0.2}]
    laiclamp_trigger::label_rect T2I metal3 $t2_x1 $t2_y1 [expr {$res_cx + 0.5}] $t2_y2
    foreach kind {via1 via2} {
        laiclamp_trigger::via $kind [expr {$res_cx - 0.15}] $top_via_y \
            [expr {$res_cx + 0.15}] [expr {$top_via_y + 0.6}]
    }

    # Guard ring to the VSS strap
    set tie_y [expr {$res_cy - $length / 2.0 - $res_ring_y}]
    laiclamp_trigger::via via1 [expr {$res_cx - 0.2}] [expr {$tie_y - 0.13}] \
        [expr {$res_cx + 0.2}] [expr {$tie_y + 0.13}]
    laiclamp_trigger::rect metal2 [expr {$res_cx - 0.3}] 0 [expr {$res_cx + 0.3}] \
        [expr {$tie_y + 0.18}]

    set t2_low [expr {$bottom_via_y - 0.2}]
    set t2_high [expr {$bottom_via_y + 0.8}]
    laiclamp_trigger::via via1 [expr {$res_cx - 0.13}] $bottom_via_y \
        [expr {$res_cx + 0.13}] [expr {$bottom_via_y + 0.6}]
    laiclamp_trigger::rect metal2 [expr {$res_cx - 0.18}] $t2_low $width $t2_high
    laiclamp_trigger::via via2 [expr {$width - 0.9}] [expr {$t2_low + 0.2}] \
        [expr {$width - 0.1}] [expr {$t2_high - 0.2}]
    laiclamp_trigger::port_rect T2 metal3 [expr {$width - 1.0}] $t2_low $width $t2_high

    return [laiclamp_trigger::report $cell [list \
        "straps VDD and VSS on metal2 and metal3, [format %.3f $rail] um wide each"]]
}

#------------------------------------------------------------------------------
# Outline report
#------------------------------------------------------------------------------

proc laiclamp_trigger::report {cell {notes {}}} {
    variable ports
    select top cell
    lassign [selected] x1 y1 x2 y2
    select clear
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]
    puts [format "%s  box (%.3f, %.3f) to (%.3f, %.3f) um  %.3f x %.3f um  area %.1f um2" \
              $cell $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}] $area]
    foreach port $ports {
        lassign $port name layer px1 py1 px2 py2
        puts [format "%s  port %-3s  %-6s  (%.3f, %.3f) to (%.3f, %.3f) um" \
                  $cell $name $layer $px1 $py1 $px2 $py2]
    }
    foreach note $notes {
        puts "$cell  $note"
    }
    set ports {}
    return $area
}

#------------------------------------------------------------------------------
# Run as a script from the project root
#------------------------------------------------------------------------------

# Magic hands its own arguments to Tcl, the script last
if {[info exists ::argv] && [file tail [lindex $::argv end]] eq "timer_driver.tcl"} {
    file mkdir build/layout
    foreach cell {laiclamp_timer laiclamp_driver} {
        draw_$cell
        load $cell
        gds write build/layout/$cell.gds
    }
    quit -noprompt
}
