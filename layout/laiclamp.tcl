#==============================================================================
# laiclamp.tcl   clamp leaves and assembled clamp, drawn in Magic
#==============================================================================

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------

# The schematics of laiclamp_timer and laiclamp_driver hold the same devices,
# so a change here is made there too.  Lengths and widths are in um, MOS
# widths being totals over the fingers; the driver's MOS are {w l nf}, and
# inv1_n is each device of the stacked pair.  timer_mim_cover is the top
# plate contact's share of each MIM unit, in percent.
array set ::laiclamp_trigger_size {
    timer_segments      17
    timer_segment_w     1.41
    timer_segment_l     27.1
    timer_mim_side      15.1
    timer_mim_columns   2
    timer_mim_rows      2
    timer_mim_cover     20

    inv1_p              {80    0.18  16}
    inv1_n              {10    0.15  2}
    hold_p              {20    0.18  4}
    invs_p              {1     0.18  1}
    invs_n              {8     0.18  2}
    invu_p              {6     0.18  2}
    invu_n              {0.42  2     1}
    square1_p           {1     0.18  1}
    square1_n           {1     0.18  1}
    square2_p           {1     0.18  1}
    square2_n           {2     0.18  1}
    reset_p             {2     0.18  1}
    set_n               {2     0.18  1}
    keep1_p             {0.42  1     1}
    keep1_n             {1     0.18  1}
    keep2_p             {1     0.18  1}
    keep2_n             {0.42  1     1}
    buffer_p            {4     0.18  1}
    buffer_n            {2     0.18  1}
    drive_p             {8     0.18  2}
    drive_n             {40    0.18  8}

    rail_w              2.0
    output_w            2.0
    snubber_l           2.0
    snubber_mim_w       25
    snubber_mim_l       18
    snubber_mim_units   2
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
    variable res_space     0.48                   ;# between segments
    variable res_ring_x    0.565                  ;# ring centre beyond the outer segment's edge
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

# Coordinates that a Magic command returns, in um whatever units the
# session shows
proc laiclamp_trigger::in_um {args} {
    set style [lindex [units] 0]
    units default
    set values [{*}$args]
    units $style
    return [lmap value $values {expr {[magic::i2u $value]}}]
}

# Outline of the selection in um
proc laiclamp_trigger::selected {} {
    return [in_um select bbox]
}

# Generator name of a res_high_po segment of width w
proc laiclamp_trigger::res_device {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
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

# Finger pitch of a generator MOS; a single finger has no contact between
# gates to keep apart, so it takes no 0.48 um floor
proc laiclamp_trigger::mos_pitch {l nf} {
    return [expr {$nf == 1 ? $l + 0.29 : max(0.48, $l + 0.29)}]
}

# Width and height of a generator MOS with its guard ring
proc laiclamp_trigger::mos_size {type w l nf} {
    variable margin
    variable mos_ring_x
    variable mos_ring_y
    set pitch [mos_pitch $l $nf]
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

    set pitch [mos_pitch $l $nf]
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
    set band_h [expr {$count ? ($high - $low - ($count - 1) * 0.4) / $count : 0.0}]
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
                strips $strips finger $finger tie_y $tie_y bands $band_y \
                gate_top [expr {$cy + $gate_y + 0.115}] \
                gate_bottom [expr {$cy - $gate_y - 0.115}]]
}

# Metal1 and via1 at one end of strip k, with metal2 from there to reach
proc laiclamp_trigger::pin {device k end reach} {
    set xs   [lindex [dict get $device strips] $k]
    set half [expr {[dict get $device finger] / 2.0}]
    set cy   [dict get $device cy]
    set y1 [expr {$end eq "top" ? $cy + $half - 0.26 : $cy - $half}]
    set y2 [expr {$y1 + 0.26}]
    via via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    rect metal2 [expr {$xs - 0.13}] [expr {min($y1, $reach)}] \
        [expr {$xs + 0.13}] [expr {max($y2, $reach)}]
}

# One device of a driver column, tied on its rail's side.  Source strips go
# to the rail at rail_y and drain strips to reach, on metal2 bands where the
# fingers hold two, otherwise from a via at each end of the single finger,
# source at the rail end and drain at the other.  The returned dict gains
# out, the x range of the drain metal2.
proc laiclamp_trigger::leg {type instance x y spec gate_x reach rail_y} {
    lassign $spec w l nf
    set finger [expr {double($w) / $nf}]
    set rail_end [expr {$type eq "pfet" ? "top" : "bottom"}]
    if {$finger >= 1.5} {
        if {$type eq "pfet"} {
            set bands {{RAIL even} {OUT odd}}
        } else {
            set bands {{OUT odd} {RAIL even}}
        }
        set device [mos $type $instance $x $y $w $l $nf $rail_end $gate_x $bands]
        set x1 [expr {[dict get $device first] - 0.2}]
        set x2 [expr {[dict get $device last] + 0.2}]
        lassign [dict get $device bands RAIL] rail_y1 rail_y2
        lassign [dict get $device bands OUT] out_y1 out_y2
        if {$type eq "pfet"} {
            rect metal2 $x1 $rail_y2 $x2 $rail_y
            rect metal2 $x1 $reach $x2 $out_y1
        } else {
            rect metal2 $x1 $rail_y $x2 $rail_y1
            rect metal2 $x1 $out_y2 $x2 $reach
        }
    } else {
        set device [mos $type $instance $x $y $w $l $nf $rail_end $gate_x {}]
        set out_end [expr {$rail_end eq "top" ? "bottom" : "top"}]
        pin $device 0 $rail_end $rail_y
        pin $device 1 $out_end $reach
        set xs [lindex [dict get $device strips] 1]
        set x1 [expr {$xs - 0.13}]
        set x2 [expr {$xs + 0.13}]
    }
    dict set device out [list $x1 $x2]
    return $device
}

# Gate link fed from a metal3 track: metal2 pad with via1 low and via2 high
proc laiclamp_trigger::link_track {x1 y1 y2} {
    set x2 [expr {$x1 + 0.4}]
    rect metal2 [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2
    via via1 [expr {$x1 + 0.07}] [expr {$y1 + 0.1}] [expr {$x2 - 0.07}] [expr {$y1 + 0.5}]
    via via2 [expr {$x1 + 0.06}] [expr {$y2 - 0.5}] [expr {$x2 - 0.06}] [expr {$y2 - 0.1}]
}

# Gate link fed on metal2 from an output block ending at from_x
proc laiclamp_trigger::link_stub {from_x x1 y} {
    set x2 [expr {$x1 + 0.4}]
    rect metal2 [expr {$from_x - 0.1}] $y [expr {$x2 + 0.1}] [expr {$y + 0.7}]
    via via1 [expr {$x1 + 0.07}] [expr {$y + 0.1}] [expr {$x2 - 0.07}] [expr {$y + 0.6}]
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
    namespace upvar ::laiclamp_trigger margin margin res_space res_space \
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
    set res_w    $size(timer_segment_w)
    set res_pitch [expr {$res_w + $res_space}]
    if {$segments < 2} {
        error "the timer resistor needs two segments or more, since its ends leave from different segments"
    }
    set ring_x [expr {($segments - 1) * $res_pitch / 2.0 + $res_w / 2.0 + $res_ring_x}]
    set ring_y [expr {$length / 2.0 + $res_ring_y}]
    set res_x 0.2
    set res_y [expr {$rail + 0.3}]
    lassign [laiclamp_trigger::place [laiclamp_trigger::res_device $res_w] ${cell}_res \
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

# Eleven columns, each a PMOS over an NMOS with both gates on one metal1
# link at its left: inv1, invs, invu and its two squaring stages, the
# latch's reset over its set, the two keeper inverters, the buffer, the T2
# drive pair, and XPH alone.  Outputs cross a channel between the rows on
# metal2; S0, LB and T2 share its lowest metal3 track, T1 and RC run above
# them.  The T1 snubber and its MIM close the cell on the right, and T1 and
# T2 pass under the MIM on metal2 to the right edge.  The MIM units stand
# in one column, centred on the cell, which may reach past both straps.
proc draw_laiclamp_driver {} {
    upvar #0 ::laiclamp_trigger_size size
    namespace upvar ::laiclamp_trigger margin margin res_ring_x res_ring_x \
        res_ring_y res_ring_y mim_space mim_space
    set cell laiclamp_driver
    load $cell
    set rail $size(rail_w)
    set wide $size(output_w)

    #--------------------------------------------------------------------------
    # Floorplan
    #--------------------------------------------------------------------------

    # The two stacked inv1 NMOS share one diffusion whose strips run VSS NS1
    # T1 NS1 VSS and so on, so each half of the fingers is one device.
    set columns {
        inv1     inv1_p     inv1_n
        invs     invs_p     invs_n
        invu     invu_p     invu_n
        square1  square1_p  square1_n
        square2  square2_p  square2_n
        latch    reset_p    set_n
        keep1    keep1_p    keep1_n
        keep2    keep2_p    keep2_n
        buffer   buffer_p   buffer_n
        drive    drive_p    drive_n
        hold     hold_p     -
    }
    foreach {column p n} $columns {
        foreach key [list $p $n] {
            if {$key ne "-"} {
                set spec($key) $size($key)
            }
        }
    }
    lassign $spec(inv1_n) n1_w n1_l n1_nf
    set spec(inv1_n) [list [expr {2 * $n1_w}] $n1_l [expr {2 * $n1_nf}]]

    set p_h 0.0
    set n_h 0.0
    set next_link 0.45
    foreach {column p n} $columns {
        set link($column) $next_link
        set x($column) [expr {$next_link + 1.15}]
        set column_w($column) 0.0
        foreach key [list $p $n] type {pfet nfet} {
            if {$key eq "-"} continue
            lassign [laiclamp_trigger::mos_size $type {*}$spec($key)] device_w device_h
            set column_w($column) [expr {max($column_w($column), $device_w)}]
            if {$type eq "pfet"} {
                set p_h [expr {max($p_h, $device_h)}]
            } else {
                set n_h [expr {max($n_h, $device_h)}]
            }
        }
        set next_link [expr {$x($column) + $column_w($column) + 0.4}]
    }

    set snub_x   [expr {$x(hold) + $column_w(hold) + 1.0}]
    set snub_w   [expr {2 * (2.85 / 2.0 + $res_ring_x + $margin)}]
    set mim_x    [expr {$snub_x + $snub_w + 1.4}]
    set mim_w    [expr {$size(snubber_mim_w) + 1.86}]
    set width    [expr {$mim_x + $mim_w + 1.4}]

    set nrow_y   [expr {$rail + 0.3}]
    set ch_y1    [expr {$nrow_y + $n_h + 0.3}]
    set t2_y1    $ch_y1
    set t2_y2    [expr {$t2_y1 + $wide}]
    set t1_y1    [expr {$t2_y2 + 0.4}]
    set t1_y2    [expr {$t1_y1 + $wide}]
    set rc_y1    [expr {$t1_y2 + 0.4}]
    set rc_y2    [expr {$rc_y1 + 1.2}]
    set ch_y2    [expr {$rc_y2 + 0.3}]
    set prow_top [expr {$ch_y2 + $p_h}]
    set vdd_y    [expr {$prow_top + 0.3}]
    set height   [expr {$vdd_y + $rail}]

    # Straps stop short of the MIM column, 1.2 um clear of its bottom
    # plate, since via2 may not lie under the MIM and the VDD strap's
    # metal3 would short to the plate
    set units    $size(snubber_mim_units)
    set unit_h   [expr {$size(snubber_mim_l) + 0.4}]
    set mim_h    [expr {$units * $unit_h + ($units - 1) * $mim_space}]
    set mim_y    [expr {($height - $mim_h) / 2.0}]
    set strap_x2 [expr {$mim_x - 1.2}]

    #--------------------------------------------------------------------------
    # Devices
    #--------------------------------------------------------------------------

    # Each output reaches the channel edge; the hold device's only as far
    # as the T1 track
    foreach {column p n} $columns {
        if {$p ne "-"} {
            lassign [laiclamp_trigger::mos_size pfet {*}$spec($p)] - device_h
            set reach [expr {$column eq "hold" ? $t1_y1 : $ch_y2}]
            set device($p) [laiclamp_trigger::leg pfet ${cell}_$p $x($column) \
                                [expr {$prow_top - $device_h}] $spec($p) $link($column) \
                                $reach $vdd_y]
        }
        if {$n ne "-" && $n ne "inv1_n"} {
            set device($n) [laiclamp_trigger::leg nfet ${cell}_$n $x($column) $nrow_y \
                                $spec($n) $link($column) $ch_y1 $rail]
        }
    }

    # inv1 NMOS pair
    set n1_bands {}
    lassign $spec(inv1_n) n1_w n1_l n1_nf
    foreach {net remainder} {T1 2 NS1 1 VSS 0} {
        set strips {}
        for {set k 0} {$k <= $n1_nf} {incr k} {
            if {$k % 4 == $remainder || $net eq "NS1" && $k % 2 == 1} {
                lappend strips $k
            }
        }
        lappend n1_bands [list $net $strips]
    }
    set n1 [laiclamp_trigger::mos nfet ${cell}_inv1_n $x(inv1) $nrow_y \
                $n1_w $n1_l $n1_nf bottom $link(inv1) $n1_bands]
    set n1_x1 [expr {[dict get $n1 first] - 0.2}]
    set n1_x2 [expr {[dict get $n1 last] + 0.2}]
    lassign [dict get $n1 bands VSS] vss_y1
    lassign [dict get $n1 bands T1] - t1_top
    laiclamp_trigger::rect metal2 $n1_x1 $rail $n1_x2 $vss_y1
    laiclamp_trigger::rect metal2 $n1_x1 $t1_top $n1_x2 $ch_y1
    dict set n1 out [list $n1_x1 $n1_x2]
    set device(inv1_n) $n1

    # One n-well over the PMOS row, since its devices sit closer than the
    # well spacing
    laiclamp_trigger::rect nwell $x(inv1) [expr {$prow_top - $p_h}] \
        [expr {$x(hold) + $column_w(hold)}] $prow_top

    #--------------------------------------------------------------------------
    # Output blocks across the channel
    #--------------------------------------------------------------------------

    foreach {column p n} $columns {
        if {$n eq "-"} continue
        set x1 [expr {$x($column) + 0.6}]
        set x2 [expr {$x($column) + $column_w($column) - 0.6}]
        foreach key [list $p $n] {
            lassign [dict get $device($key) out] out_x1 out_x2
            set x1 [expr {min($x1, $out_x1)}]
            set x2 [expr {max($x2, $out_x2)}]
        }
        set block($column) [list $x1 $x2]
        laiclamp_trigger::rect metal2 $x1 $ch_y1 $x2 $ch_y2
    }

    #--------------------------------------------------------------------------
    # Gate links
    #--------------------------------------------------------------------------

    # Gates fed from the RC track
    foreach {column p n} {inv1 inv1_p inv1_n  invs invs_p invs_n  invu invu_p invu_n} {
        laiclamp_trigger::rect metal1 $link($column) [dict get $device($n) gate_bottom] \
            [expr {$link($column) + 0.4}] [dict get $device($p) gate_top]
        laiclamp_trigger::link_track $link($column) $rc_y1 $rc_y2
    }

    # Gates fed from the output of the column to the left
    set stub_y [expr {$t1_y1 + 0.65}]
    foreach {column from p n} {
        square1  invu     square1_p  square1_n
        square2  square1  square2_p  square2_n
        keep1    latch    keep1_p    keep1_n
        keep2    keep1    keep2_p    keep2_n
        buffer   keep2    buffer_p   buffer_n
        drive    buffer   drive_p    drive_n
    } {
        laiclamp_trigger::rect metal1 $link($column) [dict get $device($n) gate_bottom] \
            [expr {$link($column) + 0.4}] [dict get $device($p) gate_top]
        laiclamp_trigger::link_stub [lindex $block($from) 1] $link($column) $stub_y
    }
    laiclamp_trigger::rect metal1 $link(hold) $stub_y [expr {$link(hold) + 0.4}] \
        [dict get $device(hold_p) gate_top]
    laiclamp_trigger::link_stub [lindex $block(drive) 1] $link(hold) $stub_y

    # The latch's gates are split: S0 from the lowest track to the set
    # device, RS from the second squaring stage to the reset device
    laiclamp_trigger::rect metal1 $link(latch) [dict get $device(set_n) gate_bottom] \
        [expr {$link(latch) + 0.4}] $t2_y2
    laiclamp_trigger::link_track $link(latch) $t2_y1 $t2_y2
    set rs_y [expr {$rc_y1 + 0.25}]
    laiclamp_trigger::rect metal1 $link(latch) $rs_y [expr {$link(latch) + 0.4}] \
        [dict get $device(reset_p) gate_top]
    laiclamp_trigger::link_stub [lindex $block(square2) 1] $link(latch) $rs_y

    #--------------------------------------------------------------------------
    # Channel tracks
    #--------------------------------------------------------------------------

    set t1_drop [expr {$snub_x + $snub_w}]

    laiclamp_trigger::rect metal3 0 $rc_y1 [expr {$link(invu) + 0.5}] $rc_y2
    laiclamp_trigger::port_rect RC metal3 0 $rc_y1 1.3 $rc_y2

    lassign $block(invs) s0_x1
    laiclamp_trigger::rect metal3 $s0_x1 $t2_y1 [expr {$link(latch) + 0.5}] $t2_y2
    laiclamp_trigger::label_rect S0 metal3 $s0_x1 $t2_y1 [expr {$link(latch) + 0.5}] $t2_y2

    lassign $block(latch) lb_x1
    lassign $block(keep2) - lb_x2
    laiclamp_trigger::rect metal3 $lb_x1 $t2_y1 $lb_x2 $t2_y2
    laiclamp_trigger::label_rect LB metal3 $lb_x1 $t2_y1 $lb_x2 $t2_y2

    lassign $block(drive) t2_x1
    laiclamp_trigger::rect metal3 $t2_x1 $t2_y1 $t1_drop $t2_y2
    lassign $block(inv1) t1_x1
    laiclamp_trigger::rect metal3 $t1_x1 $t1_y1 $t1_drop $t1_y2

    set hold_out [dict get $device(hold_p) out]
    foreach {column y1 y2} [list invs $t2_y1 $t2_y2  latch $t2_y1 $t2_y2  keep2 $t2_y1 $t2_y2 \
                                 drive $t2_y1 $t2_y2  inv1 $t1_y1 $t1_y2] {
        lassign $block($column) x1 x2
        laiclamp_trigger::via via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] \
            [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    lassign $hold_out x1 x2
    laiclamp_trigger::via via2 [expr {$x1 + 0.2}] [expr {$t1_y1 + 0.2}] \
        [expr {$x2 - 0.2}] [expr {$t1_y2 - 0.2}]

    # Under the snubber MIM, whose bottom plate is metal3, T1 and T2 run on
    # metal2 to the right edge
    foreach {name y1 y2} [list T1 $t1_y1 $t1_y2 T2 $t2_y1 $t2_y2] {
        laiclamp_trigger::via via2 [expr {$t1_drop - 0.9}] [expr {$y1 + 0.2}] \
            [expr {$t1_drop - 0.2}] [expr {$y2 - 0.2}]
        laiclamp_trigger::rect metal2 [expr {$t1_drop - 1.0}] $y1 $width $y2
        laiclamp_trigger::via via2 [expr {$width - 0.9}] [expr {$y1 + 0.2}] \
            [expr {$width - 0.1}] [expr {$y2 - 0.2}]
        laiclamp_trigger::port_rect $name metal3 [expr {$width - 1.0}] $y1 $width $y2
    }

    #--------------------------------------------------------------------------
    # Supplies
    #--------------------------------------------------------------------------

    # The VSS strap runs on into the MIM's bottom plate
    laiclamp_trigger::rect metal2 $strap_x2 0 $width $rail
    laiclamp_trigger::rect metal3 $strap_x2 0 $width $rail
    foreach {net y1 y2} [list VSS 0 $rail VDD $vdd_y $height] {
        laiclamp_trigger::rect metal2 0 $y1 $strap_x2 $y2
        laiclamp_trigger::via via2 0.2 [expr {$y1 + 0.3}] [expr {$strap_x2 - 0.2}] [expr {$y2 - 0.3}]
        laiclamp_trigger::port_rect $net metal3 0 $y1 $strap_x2 $y2
    }

    #--------------------------------------------------------------------------
    # T1 snubber
    #--------------------------------------------------------------------------

    # Resistor upright between the T1 run and the VDD strap, its bottom end
    # dropped onto T1 and its top end lifted to metal4, which joins the
    # MIM units' top plates.  The bottom plates merge into the VSS strap.
    set length $size(snubber_l)
    set snub_y [expr {$t1_y2 + 0.3}]
    set snub_h [expr {$length + 2 * ($res_ring_y + $margin)}]
    laiclamp_trigger::place sky130_fd_pr__res_high_po_2p85 ${cell}_snubber \
        $snub_x $snub_y $snub_w $snub_h [list l $length nx 1 guard 1 viagb 100]
    set snub_cx [expr {$snub_x + $snub_w / 2.0}]
    set snub_cy [expr {$snub_y + $snub_h / 2.0}]
    set pad [expr {$length / 2.0 + 0.7}]

    set low [expr {$snub_cy - $pad - 0.6}]
    laiclamp_trigger::via via1 [expr {$snub_cx - 0.3}] $low [expr {$snub_cx + 0.3}] [expr {$low + 0.6}]
    laiclamp_trigger::rect metal2 [expr {$snub_cx - 0.35}] [expr {$t1_y1 + 0.1}] \
        [expr {$snub_cx + 0.35}] [expr {$low + 0.65}]
    laiclamp_trigger::via via2 [expr {$snub_cx - 0.3}] [expr {$t1_y1 + 0.2}] \
        [expr {$snub_cx + 0.3}] [expr {$t1_y2 - 0.2}]

    set high [expr {$snub_cy + $pad}]
    foreach kind {via1 via2 via3} {
        laiclamp_trigger::via $kind [expr {$snub_cx - 0.3}] $high [expr {$snub_cx + 0.3}] [expr {$high + 0.6}]
    }
    # MIM units
    for {set unit 0} {$unit < $units} {incr unit} {
        laiclamp_trigger::place sky130_fd_pr__cap_mim_m3_1 ${cell}_snubber_mim$unit $mim_x \
            [expr {$mim_y + $unit * ($unit_h + $mim_space)}] $mim_w $unit_h \
            [list w $size(snubber_mim_w) l $size(snubber_mim_l) nx 1 ny 1]
    }
    set mim_top [expr {$mim_y + $mim_h}]
    laiclamp_trigger::rect metal3 $mim_x [expr {min($mim_y, 0.0)}] [expr {$mim_x + $mim_w}] \
        [expr {max($mim_top, $rail)}]

    # Top plates joined by a metal4 spine along the column's left side
    laiclamp_trigger::rect metal4 [expr {$mim_x + 0.4}] [expr {$mim_y + 0.4}] \
        [expr {$mim_x + 3.0}] [expr {$mim_top - 0.4}]
    laiclamp_trigger::rect metal4 [expr {$snub_cx - 0.45}] [expr {$high - 0.15}] \
        [expr {$mim_x + 3.0}] [expr {$high + 0.75}]
    laiclamp_trigger::label_rect TZ metal4 [expr {$snub_cx - 0.45}] [expr {$high - 0.15}] \
        [expr {$snub_cx + 0.45}] [expr {$high + 0.75}]

    # Guard ring to the VSS strap on metal1, past the T1 and T2 runs
    set tie_y [expr {$snub_cy - $length / 2.0 - $res_ring_y}]
    laiclamp_trigger::rect metal1 [expr {$snub_x + 0.5}] 0.2 [expr {$snub_x + 1.1}] [expr {$tie_y + 0.13}]
    laiclamp_trigger::via via1 [expr {$snub_x + 0.5}] 0.5 [expr {$snub_x + 1.1}] 1.5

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
# Array drawing helpers
#------------------------------------------------------------------------------

namespace eval laiclamp_arrays {}

proc laiclamp_arrays::rect {layer x1 y1 x2 y2} {
    laiclamp_trigger::rect $layer $x1 $y1 $x2 $y2
}

proc laiclamp_arrays::port_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name class inout
    port $name use [expr {$name in {VDD VSS} ? "power" : "signal"}]
}

# Tap ring on its centre line, with li and metal1 all round
proc laiclamp_arrays::tap_ring {tap contact x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2 \
                                $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        foreach layer [list $tap li metal1] {
            rect $layer [expr {$a1 - $half}] [expr {$b1 - $half}] \
                        [expr {$a2 + $half}] [expr {$b2 + $half}]
        }

        # Contacts stop 0.3 um short of the corners, as in the kit's rings
        if {$a1 == $a2} {
            set strip [list [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] \
                            [expr {$a1 + 0.085}] [expr {$b2 - 0.3}]]
        } else {
            set strip [list [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] \
                            [expr {$a2 - 0.3}] [expr {$b1 + 0.085}]]
        }
        rect $contact {*}$strip
        rect mcon     {*}$strip
    }
}

#------------------------------------------------------------------------------
# Clamp array
#------------------------------------------------------------------------------

# A row of equal generator units centred on y = 0, in a tap ring.  The
# generator's drain columns (both ends of a unit) take the outer net, the
# ring's own, and the inner columns take the other net.  VDD runs along the
# upper half of the row and VSS along the lower half.
proc laiclamp_arrays::row {cell device length units fingers gate outer inner well} {
    load $cell
    box values 0 0 0 0

    # Generator finger pitch holds for L up to 0.185 um
    set finger  10.0
    set half    [expr {$finger / 2.0}]
    set pitch   0.48
    set unit_w  [expr {$fingers * $pitch + 0.29}]
    set unit_p  [expr {$unit_w + 0.37}]
    set ring_w  0.6

    # Outline.  The margin keeps the tap implant (0.125 um past a p-tap)
    # or the n-well (0.18 um past an n-tap) inside the cell.
    set margin   [expr {$well eq "nwell" ? 0.2 : 0.125}]
    set ring_x1  [expr {$margin + $ring_w / 2.0}]
    set spine_x1 [expr {$margin + $ring_w + 0.4}]
    set spine_x2 [expr {$spine_x1 + 0.5}]
    set row_x1   [expr {$spine_x2 + 0.6}]
    set row_x2   [expr {$row_x1 + ($units - 1) * $unit_p + $unit_w}]
    set ring_x2  [expr {$row_x2 + 0.5 + $ring_w / 2.0}]
    set cell_x   [expr {$ring_x2 + $ring_w / 2.0 + $margin}]
    set ring_y   [expr {$half + 1.75 + $ring_w / 2.0}]
    set cell_y   [expr {$ring_y + $ring_w / 2.0 + $margin}]

    # Units
    set centres {}
    for {set unit 0} {$unit < $units} {incr unit} {
        set name ${cell}_unit$unit
        set x [expr {$row_x1 + $unit * $unit_p + $unit_w / 2.0}]
        lappend centres $x
        box values 0 0 0 0
        magic::gencell sky130::$device $name \
            w $finger l $length nf $fingers guard 0
        select cell $name
        lassign [box values] llx lly urx ury
        move e [expr {round($x * 200) - ($llx + $urx) / 2}]i
        move n [expr {-($lly + $ury) / 2}]i
        select clear
    }

    # Column straps, full length on metal1 and metal2.  The generator's
    # metal1 is too narrow for via1, so it is widened under the vias.
    foreach x $centres {
        for {set column 0} {$column <= $fingers} {incr column} {
            set cx [expr {$x + ($column - $fingers / 2.0) * $pitch}]
            foreach {layer side reach} [list metal1 0.145 0.05 \
                                             via1   0.13  0.15 \
                                             metal2 0.145 0.05] {
                rect $layer [expr {$cx - $side}] [expr {$reach - $half}] \
                            [expr {$cx + $side}] [expr {$half - $reach}]
            }
            set net [expr {$column % 2 ? $inner : $outer}]
            if {$net eq "VDD"} {
                rect via2 [expr {$cx - 0.14}] 0.45 \
                          [expr {$cx + 0.14}] [expr {$half - 0.2}]
            } else {
                rect via2 [expr {$cx - 0.14}] [expr {0.2 - $half}] \
                          [expr {$cx + 0.14}] -0.45
            }
        }
    }

    # Gate poly bars and metal1 straps at both ends of every unit.  Below
    # L = 0.26 um the generator contacts each finger at one end only,
    # alternating, so the bars join every finger's top and bottom ends.
    set bar [expr {$fingers * $pitch / 2.0 - 0.075}]
    foreach x $centres {
        foreach side {1 -1} {
            set y1 [expr {$side * ($half + 0.12)}]
            set y2 [expr {$side * ($half + 0.42)}]
            rect poly [expr {$x - $bar}] [expr {min($y1, $y2)}] \
                      [expr {$x + $bar}] [expr {max($y1, $y2)}]
            set y1 [expr {$side * ($half + 0.16)}]
            set y2 [expr {$side * ($half + 0.66)}]
            rect metal1 [expr {$x - $bar}] [expr {min($y1, $y2)}] \
                        [expr {$x + $bar}] [expr {max($y1, $y2)}]
        }
    }

    # Gate feeds, one strap from each end of a unit to the bus
    for {set unit 0} {$unit < $units} {incr unit} {
        set x [lindex $centres $unit]
        foreach side {1 -1} {
            set y1 [expr {$side * ($half + 0.28)}]
            set y2 [expr {$side * ($half + 0.54)}]
            rect via1 [expr {$x - 1.7}] [expr {min($y1, $y2)}] \
                      [expr {$x + 1.7}] [expr {max($y1, $y2)}]
            set y1 [expr {$side * ($half + 0.2)}]
            set y2 [expr {$side * ($half + 0.95)}]
            rect metal2 [expr {$x - 1.75}] [expr {min($y1, $y2)}] \
                        [expr {$x + 1.75}] [expr {max($y1, $y2)}]
        }
    }

    # Gate bus, joined at the left end and brought out there
    set bus_y [expr {$half + 0.95}]
    rect metal2 $spine_x1 $bus_y $row_x2 [expr {$bus_y + 0.5}]
    rect metal2 $spine_x1 [expr {-$bus_y - 0.5}] $row_x2 [expr {-$bus_y}]
    rect metal2 $spine_x1 [expr {-$bus_y - 0.5}] $spine_x2 [expr {$bus_y + 0.5}]
    port_rect $gate metal2 0 -0.25 $spine_x2 0.25

    # Guard ring, tied along the side under its own rail
    if {$well eq "nwell"} {
        rect nwell 0 [expr {-$cell_y}] $cell_x $cell_y
        tap_ring nsd nsc $ring_x1 [expr {-$ring_y}] $ring_x2 $ring_y $ring_w
    } else {
        tap_ring psd psc $ring_x1 [expr {-$ring_y}] $ring_x2 $ring_y $ring_w
    }
    set tie_y [expr {$outer eq "VDD" ? $ring_y : -$ring_y}]
    foreach {layer side} {via1 0.13  metal2 0.3  via2 0.14} {
        set inset [expr {$layer eq "metal2" ? -0.3 : 0.3}]
        rect $layer [expr {$ring_x1 + $inset}] [expr {$tie_y - $side}] \
                    [expr {$ring_x2 - $inset}] [expr {$tie_y + $side}]
    }

    # Rails on metal3 and metal4 over the whole row
    set straps {}
    foreach {net y1 y2} [list VDD 0.3 $cell_y VSS [expr {-$cell_y}] -0.3] {
        foreach layer {metal3 metal4} {
            rect $layer 0 $y1 $cell_x $y2
            lappend straps [list $net $layer [expr {$y2 - $y1}] $cell_x]
        }
        rect via3 0.15 [expr {$y1 + 0.15}] \
                  [expr {$cell_x - 0.15}] [expr {$y2 - 0.15}]
        port_rect $net metal4 0 $y1 $cell_x $y2
    }
    select top cell

    # Rail straps and outline for the level above
    foreach strap $straps {
        lassign $strap net layer width span
        puts [format "%s  rail %-3s  %-6s  width %6.3f um  length %7.3f um" \
                  $cell $net $layer $width $span]
    }
    set area [expr {$cell_x * 2.0 * $cell_y}]
    puts [format "%s  box (0, %.3f) to (%.3f, %.3f) um  area %.1f um2" \
              $cell [expr {-$cell_y}] $cell_x $cell_y $area]
    return $area
}

#------------------------------------------------------------------------------
# Arrays
#------------------------------------------------------------------------------

# 8 units of nf = 8, drain on VDD, source and substrate on VSS
proc draw_laiclamp_nclamp {} {
    return [laiclamp_arrays::row laiclamp_nclamp sky130_fd_pr__nfet_01v8 0.15 \
                8 8 T1 VSS VDD psub]
}

# 10 units of nf = 8, source and well on VDD, drain on VSS
proc draw_laiclamp_pclamp {} {
    return [laiclamp_arrays::row laiclamp_pclamp sky130_fd_pr__pfet_01v8 0.17 \
                10 8 T2 VDD VSS nwell]
}

#------------------------------------------------------------------------------
# Sizes and kit values
#------------------------------------------------------------------------------

# Lengths in um.  The stripes and comb fingers are metal5 (width and
# spacing 1.6 um at least).
array set ::laiclamp_top_size {
    stripe_w        3.2
    finger_w        3.2
    met5_space      1.6
    gate_w          2.0
    rc_w            1.0
    met_space       0.3
    ring_w          0.6
    ring_space      0.2
    ring_gap        0.3
    implant         0.125
}

# Sheet resistance in ohm/sq and via resistance in ohm a cut, from the
# typical section of the kit's Magic extraction rules.  Currents in A.
array set ::laiclamp_top_kit {
    met3_sheet      0.047
    met4_sheet      0.047
    met5_sheet      0.029
    via4_cut        0.38
    nclamp_current  0.35
    pclamp_current  0.20
    stress_current  0.52
}

#------------------------------------------------------------------------------
# Top-level helpers
#------------------------------------------------------------------------------

namespace eval laiclamp_top {
    variable offset   ;# leaf origin in the top cell, by instance
}

proc laiclamp_top::rect {layer x1 y1 x2 y2} {
    laiclamp_trigger::rect $layer $x1 $y1 $x2 $y2
}

# Current box in um
proc laiclamp_top::box_um {} {
    return [laiclamp_trigger::in_um box values]
}

# A label's rectangle in the leaf, in the leaf's own um
proc laiclamp_top::label_rect {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    lassign [box_um] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$cell has no label $name on metal"
    }
    return [list $x1 $y1 $x2 $y2]
}

proc laiclamp_top::outline {cell} {
    load $cell
    select top cell
    set outline [laiclamp_trigger::selected]
    select clear
    return $outline
}

# Leaf placed with its outline's lower left corner at (x, y), snapped to
# the 5 nm grid
proc laiclamp_top::place {cell instance x y} {
    variable offset
    set x [laiclamp_trigger::snap $x]
    set y [laiclamp_trigger::snap $y]
    lassign [outline $cell] x1 y1
    load laiclamp
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    lassign [laiclamp_trigger::selected] px py
    move e [expr {round(($x - $px) * 200)}]i
    move n [expr {round(($y - $py) * 200)}]i
    select clear
    set offset($instance) [list [expr {$x - $x1}] [expr {$y - $y1}]]
}

# A leaf label's rectangle in the top cell
proc laiclamp_top::pin_of {cell instance name} {
    variable offset
    lassign $offset($instance) dx dy
    lassign [label_rect $cell $name] x1 y1 x2 y2
    load laiclamp
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# via4 over a rectangle, metal5 0.12 um beyond it; returns the cut count
# that the kit's GDS output cuts into it (0.8 um squares, 0.8 um apart,
# 0.19 um from the edge)
proc laiclamp_top::via4 {x1 y1 x2 y2} {
    if {$x2 - $x1 < 1.18 || $y2 - $y1 < 1.18} {
        return 0
    }
    box values [laiclamp_trigger::snap $x1]um [laiclamp_trigger::snap $y1]um \
               [laiclamp_trigger::snap $x2]um [laiclamp_trigger::snap $y2]um
    sky130::via4_draw
    set cuts 1
    foreach side [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        set cuts [expr {$cuts * int(floor(($side - 0.38 + 0.8) / 1.6 + 1e-6))}]
    }
    return $cuts
}

# A leaf's metal3 strap joined to its metal5 stripe by a metal4 plate that
# runs from the strap to the stripe's far edge, with via3 on the strap and
# via4 under the stripe
proc laiclamp_top::tie {x1 x2 strap stripe} {
    lassign $strap - strap_y1 - strap_y2
    lassign $stripe - stripe_y1 - stripe_y2
    set y1 [expr {$strap_y1 + 0.2}]
    set y2 [expr {$strap_y2 - 0.2}]
    if {$stripe_y2 > $strap_y2} {
        set y2 [expr {max($y2, $stripe_y2)}]
    } else {
        set y1 [expr {min($y1, $stripe_y1)}]
    }
    rect metal4 $x1 $y1 $x2 $y2
    laiclamp_trigger::via via3 [expr {$x1 + 0.1}] [expr {$strap_y1 + 0.3}] \
        [expr {$x2 - 0.1}] [expr {$strap_y2 - 0.3}]
    via4 [expr {$x1 + 0.2}] [expr {max($y1, $stripe_y1) + 0.2}] \
         [expr {$x2 - 0.2}] [expr {min($y2, $stripe_y2) - 0.2}]
}

proc laiclamp_top::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name class inout
    port $name use power
}

# Plain label naming a net of the top cell's own wiring
proc laiclamp_top::tag {name layer x1 y1 x2 y2} {
    box values [laiclamp_trigger::snap $x1]um [laiclamp_trigger::snap $y1]um \
               [laiclamp_trigger::snap $x2]um [laiclamp_trigger::snap $y2]um
    label $name c $layer
}

#------------------------------------------------------------------------------
# laiclamp
#------------------------------------------------------------------------------

# Timer on the left, driver to its right, PMOS array below and NMOS array
# above at the right, their rings facing.  VDD stripe along the top and VSS
# stripe along the bottom, both metal5, with interleaved comb fingers over
# the arrays.  Returns the rail figures as a dict.
proc draw_laiclamp {} {
    upvar #0 ::laiclamp_top_size size
    upvar #0 ::laiclamp_top_kit kit
    set space $size(met_space)
    set wide  $size(gate_w)

    #--------------------------------------------------------------------------
    # Leaf outlines and pins
    #--------------------------------------------------------------------------

    foreach cell {timer driver nclamp pclamp} {
        lassign [laiclamp_top::outline laiclamp_$cell] x1 y1 x2 y2
        set width($cell)  [expr {$x2 - $x1}]
        set height($cell) [expr {$y2 - $y1}]
        set local($cell)  [list $x1 $y1]
    }
    foreach {cell name} {driver T1 driver T2 nclamp T1 pclamp T2} {
        lassign [laiclamp_top::label_rect laiclamp_$cell $name] - y1 - y2
        set gate_y($cell,$name) [expr {($y1 + $y2) / 2.0 - [lindex $local($cell) 1]}]
    }
    set timer_vss [expr {[lindex [laiclamp_top::label_rect laiclamp_timer VSS] 3] \
                         - [lindex $local(timer) 1]}]

    #--------------------------------------------------------------------------
    # Floorplan
    #--------------------------------------------------------------------------

    # PMOS array in a p-tap ring, NMOS array above it
    set ring_out [expr {$size(ring_space) + $size(ring_w)}]
    set stack [expr {$height(pclamp) + 2 * $ring_out + $size(ring_gap) + $height(nclamp)}]
    set cell_h [expr {max($height(timer), $stack + 2 * ($size(stripe_w) + $space))}]
    set pclamp_y [laiclamp_trigger::snap [expr {($cell_h - $stack) / 2.0 + $ring_out}]]
    set nclamp_y [expr {$pclamp_y + $height(pclamp) + $ring_out + $size(ring_gap)}]
    set pclamp_gate [expr {$pclamp_y + $gate_y(pclamp,T2)}]
    set nclamp_gate [expr {$nclamp_y + $gate_y(nclamp,T1)}]

    # Driver centred on the two gate ports, within the row.  A driver too
    # low to clear the metal3 bridge from the timer's VSS strap sits on the
    # bottom edge, where the bridge runs into its VSS strap or into its
    # snubber MIM's bottom plate.
    set rc_x1    [expr {$width(timer) + $space}]
    set driver_x [expr {$rc_x1 + $size(rc_w) + $space}]
    set driver_y [expr {($pclamp_gate + $nclamp_gate - $gate_y(driver,T1) - $gate_y(driver,T2)) / 2.0}]
    if {$height(driver) > $cell_h} {
        error [format "the driver is %.3f um high, over the row's %.3f um" $height(driver) $cell_h]
    }
    set driver_y [laiclamp_trigger::snap [expr {min(max($driver_y, 0.0), $cell_h - $height(driver))}]]
    if {$driver_y < $timer_vss + $space} {
        set driver_y 0.0
    }
    set driver_r [expr {$driver_x + $width(driver)}]

    set gate_x1  [expr {$driver_r + $space}]
    set gate_x2  [expr {$gate_x1 + $wide}]
    set array_x  [expr {$gate_x2 + $space + $ring_out}]
    set cell_w   [expr {$array_x + max($width(nclamp), $width(pclamp) + $ring_out + $size(implant))}]

    load laiclamp
    laiclamp_top::place laiclamp_timer  xtimer  0 0
    laiclamp_top::place laiclamp_driver xdriver $driver_x $driver_y
    laiclamp_top::place laiclamp_pclamp xpclamp $array_x $pclamp_y
    laiclamp_top::place laiclamp_nclamp xnclamp $array_x $nclamp_y

    foreach {cell instance names} {timer xtimer {RC VDD VSS} driver xdriver {RC T1 T2 VDD VSS}
                                   nclamp xnclamp {T1 VDD VSS} pclamp xpclamp {T2 VDD VSS}} {
        foreach name $names {
            set pin($cell,$name) [laiclamp_top::pin_of laiclamp_$cell $instance $name]
        }
    }

    #--------------------------------------------------------------------------
    # RC
    #--------------------------------------------------------------------------

    set rc_x2 [expr {$rc_x1 + $size(rc_w)}]
    lassign $pin(timer,RC)  timer_x1  timer_y1  - timer_y2
    lassign $pin(driver,RC) - driver_y1 driver_x2 driver_y2
    laiclamp_top::rect metal3 $timer_x1 $timer_y1 $rc_x2 $timer_y2
    laiclamp_top::rect metal3 $rc_x1 [expr {min($timer_y1, $driver_y1)}] \
        $rc_x2 [expr {max($timer_y2, $driver_y2)}]
    laiclamp_top::rect metal3 $rc_x1 $driver_y1 $driver_x2 $driver_y2
    laiclamp_top::tag RC metal3 $rc_x1 $driver_y1 $rc_x2 $driver_y2

    #--------------------------------------------------------------------------
    # T1 and T2
    #--------------------------------------------------------------------------

    # metal3 from the driver's right edge along a short column, then metal2
    # into the array's gate port.  Both columns share one track, so T1 must
    # leave the driver above T2.  A stub grows up from its port only, since
    # the T1 port sits one spacing above the T2 port.
    set columns {}
    foreach {name array} {T1 nclamp T2 pclamp} {
        lassign $pin(driver,$name) port_x1 port_y1 - port_y2
        lassign $pin($array,$name) gate_x1a gate_y1 gate_x2a gate_y2
        set stub_y1 $port_y1
        set stub_y2 [expr {max($port_y2, $port_y1 + $wide)}]
        set centre [expr {($gate_y1 + $gate_y2) / 2.0}]
        set bus_y1 [expr {$centre - $wide / 2.0}]
        set bus_y2 [expr {$centre + $wide / 2.0}]
        set low  [expr {min($stub_y1, $bus_y1)}]
        set high [expr {max($stub_y2, $bus_y2)}]
        lappend columns $low $high

        laiclamp_top::rect metal3 $port_x1 $port_y1 $driver_r $port_y2
        laiclamp_top::rect metal3 $driver_r $stub_y1 $gate_x2 $stub_y2
        laiclamp_top::rect metal3 $gate_x1 $low $gate_x2 $high
        laiclamp_top::rect metal2 $gate_x1 $bus_y1 $array_x $bus_y2
        laiclamp_top::rect metal2 $gate_x1a $gate_y1 $gate_x2a $gate_y2
        laiclamp_trigger::via via2 [expr {$gate_x1 + 0.2}] [expr {$bus_y1 + 0.2}] \
            [expr {$gate_x2 - 0.2}] [expr {$bus_y2 - 0.2}]
        laiclamp_top::tag $name metal3 $gate_x1 $low $gate_x2 $high
    }
    lassign $columns t1_low - - t2_high
    if {$t2_high + $space > $t1_low} {
        error "T1 and T2 columns overlap: T1 must leave the driver above T2"
    }

    #--------------------------------------------------------------------------
    # p-tap ring around the PMOS array
    #--------------------------------------------------------------------------

    # Ties the substrate beside the n-well, since the PMOS array has no
    # substrate tap of its own.  Its lower side is joined to the array's
    # VSS rail.
    set half [expr {$size(ring_w) / 2.0}]
    set ring_x1 [expr {$array_x - $size(ring_space) - $half}]
    set ring_x2 [expr {$array_x + $width(pclamp) + $size(ring_space) + $half}]
    set ring_y1 [expr {$pclamp_y - $size(ring_space) - $half}]
    set ring_y2 [expr {$pclamp_y + $height(pclamp) + $size(ring_space) + $half}]
    laiclamp_arrays::tap_ring psd psc $ring_x1 $ring_y1 $ring_x2 $ring_y2 $size(ring_w)
    lassign $pin(pclamp,VSS) band_x1 band_y1 band_x2
    laiclamp_trigger::via via1 [expr {$ring_x1 + 0.3}] [expr {$ring_y1 - 0.13}] \
        [expr {$ring_x2 - 0.3}] [expr {$ring_y1 + 0.13}]
    laiclamp_top::rect metal2 $band_x1 [expr {$ring_y1 - 0.3}] $band_x2 [expr {$ring_y1 + 0.3}]
    laiclamp_top::rect metal3 $band_x1 [expr {$ring_y1 - 0.3}] $band_x2 [expr {$band_y1 + 0.3}]
    laiclamp_trigger::via via2 [expr {$band_x1 + 0.3}] [expr {$ring_y1 - 0.14}] \
        [expr {$band_x2 - 0.3}] [expr {$ring_y1 + 0.14}]

    #--------------------------------------------------------------------------
    # Stripes and straps of the timer and driver
    #--------------------------------------------------------------------------

    set stripe(VSS) [list 0 0 $cell_w $size(stripe_w)]
    set stripe(VDD) [list 0 [expr {$cell_h - $size(stripe_w)}] $cell_w $cell_h]
    foreach net {VDD VSS} {
        laiclamp_top::pin $net metal5 {*}$stripe($net)
    }

    # The timer's VSS strap is bridged on metal3 under the driver, since its
    # MIM leaves no room for metal4 over the strap.  The driver's ties stop
    # where its straps do, short of its snubber MIM, whose top plate is
    # metal4.
    lassign $pin(timer,VSS) - strap_y1 strap_x2 strap_y2
    set bridge [list [expr {$strap_x2 - 1.0}] $strap_y1 $driver_r $strap_y2]
    set tie_x2 [expr {min([lindex $pin(driver,VSS) 2], [lindex $pin(driver,VDD) 2]) - $space}]
    laiclamp_top::rect metal3 {*}$bridge
    laiclamp_top::tie [expr {$width(timer) + $space}] $tie_x2 $bridge $stripe(VSS)
    laiclamp_top::tie [expr {$driver_x + $space}] $tie_x2 $pin(driver,VSS) $stripe(VSS)
    laiclamp_top::tie [expr {$driver_x + $space}] $tie_x2 $pin(driver,VDD) $stripe(VDD)
    laiclamp_top::tie $space [expr {$width(timer) - $space}] $pin(timer,VDD) $stripe(VDD)

    #--------------------------------------------------------------------------
    # Comb fingers over the arrays
    #--------------------------------------------------------------------------

    # VDD fingers hang from the top stripe, VSS fingers rise from the bottom
    # one, alternating, and each drops via4 onto every array rail band of
    # its own net that it crosses.
    set pitch   [expr {$size(finger_w) + $size(met5_space)}]
    set span    [expr {max($width(nclamp), $width(pclamp))}]
    set fingers [expr {int(($span + $size(met5_space)) / $pitch)}]
    set start   [expr {$array_x + ($span - $fingers * $pitch + $size(met5_space)) / 2.0}]
    set bands   {}
    foreach array {nclamp pclamp} {
        foreach net {VDD VSS} {
            lappend bands $array $net $pin($array,$net)
        }
    }
    set landings {}
    for {set k 0} {$k < $fingers} {incr k} {
        set net [expr {$k % 2 ? "VSS" : "VDD"}]
        set x1 [expr {$start + $k * $pitch}]
        set x2 [expr {$x1 + $size(finger_w)}]
        set far {}
        foreach {array band_net band} $bands {
            if {$band_net eq $net} {
                lassign $band bx1 by1 bx2 by2
                lappend far [expr {$net eq "VDD" ? $by1 : $by2}]
            }
        }
        if {$net eq "VDD"} {
            set y1 [tcl::mathfunc::min {*}$far]
            set y2 [lindex $stripe(VDD) 1]
            set root $y2
        } else {
            set y1 [lindex $stripe(VSS) 3]
            set y2 [tcl::mathfunc::max {*}$far]
            set root $y1
        }
        laiclamp_top::rect metal5 $x1 $y1 $x2 $y2
        foreach {array band_net band} $bands {
            lassign $band bx1 by1 bx2 by2
            if {$band_net ne $net} continue
            set cuts [laiclamp_top::via4 [expr {max($x1, $bx1) + 0.15}] [expr {$by1 + 0.2}] \
                          [expr {min($x2, $bx2) - 0.15}] [expr {$by2 - 0.2}]]
            if {$cuts > 0} {
                set reach [expr {abs(($by1 + $by2) / 2.0 - $root)}]
                lappend landings [list $net $k $array $reach $cuts [expr {min($x2, $bx2) - max($x1, $bx1)}]]
            }
        }
    }

    #--------------------------------------------------------------------------
    # Rail resistance
    #--------------------------------------------------------------------------

    # An array's current is shared equally among the fingers that land on
    # its band.  A finger's metal5 carries the sum of its landings beyond
    # each point and via4 carries its own landing.  The band (metal3 and
    # metal4 in parallel, drawn on the same rectangle) then carries half a
    # landing's share along the mean uncovered length per landing.  The
    # rail resistance is the drop at the worst landing over the net's whole
    # current.  The stripe is the pin, fed along its length by the grid
    # above, so it adds nothing.
    set band_sheet [expr {1.0 / (1.0 / $kit(met3_sheet) + 1.0 / $kit(met4_sheet))}]
    foreach array {nclamp pclamp} {
        set current($array) $kit(${array}_current)
    }
    set total [expr {$current(nclamp) + $current(pclamp)}]
    foreach net {VDD VSS} {
        set worst($net) 0.0
        foreach array {nclamp pclamp} {
            set count($array) 0
            set covered($array) 0.0
            foreach landing $landings {
                lassign $landing landing_net - landing_array - - landing_w
                if {$landing_net eq $net && $landing_array eq $array} {
                    incr count($array)
                    set covered($array) [expr {$covered($array) + $landing_w}]
                }
            }
        }
        for {set k 0} {$k < $fingers} {incr k} {
            set own {}
            foreach landing $landings {
                lassign $landing landing_net finger array reach cuts
                if {$landing_net eq $net && $finger == $k} {
                    lappend own [list $reach [expr {$current($array) / $count($array)}] $cuts $array]
                }
            }
            set own [lsort -real -index 0 $own]
            set drop 0.0
            set from 0.0
            set carried [tcl::mathop::+ 0.0 {*}[lmap item $own {lindex $item 1}]]
            foreach item $own {
                lassign $item reach share cuts array
                set drop [expr {$drop + $kit(met5_sheet) * ($reach - $from) / $size(finger_w) * $carried}]
                set carried [expr {$carried - $share}]
                set from $reach
                lassign $pin($array,$net) bx1 by1 bx2 by2
                set run [expr {(($bx2 - $bx1) - $covered($array)) / $count($array)}]
                set side [expr {$band_sheet * $run / ($by2 - $by1) * $share / 2.0}]
                set here [expr {$drop + $kit(via4_cut) / $cuts * $share + $side}]
                set worst($net) [expr {max($worst($net), $here)}]
            }
        }
        set ohm($net) [expr {$worst($net) / $total}]
    }

    # Narrowest cross-section of each rail, metal layers in parallel: the
    # net's comb fingers, or an array's rail band on metal3 and metal4
    set narrowest {}
    foreach net {VDD VSS} {
        set finger_total 0.0
        for {set k [expr {$net eq "VDD" ? 0 : 1}]} {$k < $fingers} {incr k 2} {
            set finger_total [expr {$finger_total + $size(finger_w)}]
        }
        lappend narrowest $finger_total
        foreach array {nclamp pclamp} {
            lassign $pin($array,$net) - by1 - by2
            lappend narrowest [expr {2 * ($by2 - $by1)}]
        }
    }
    set rail_w [tcl::mathfunc::min {*}$narrowest]

    return [dict create vdd_ohm $ohm(VDD) vss_ohm $ohm(VSS) \
                width_per_amp [expr {$rail_w / $kit(stress_current)}] rail_w $rail_w \
                area [expr {$cell_w * $cell_h}] width $cell_w height $cell_h \
                fingers $fingers landings [llength $landings] \
                timer [list 0 0] driver [list $driver_x $driver_y] \
                pclamp [list $array_x $pclamp_y] nclamp [list $array_x $nclamp_y]]
}

#------------------------------------------------------------------------------
# Run as a script from the project root
#------------------------------------------------------------------------------

file mkdir build/layout
foreach cell {laiclamp_timer laiclamp_driver laiclamp_nclamp laiclamp_pclamp} {
    draw_$cell
}
set rail [draw_laiclamp]

# Magic writes a res_high_po's RPM layer only the first time that the
# resistor goes into a GDS in a session, and the top holds the timer's
# and the driver's resistors again.  A DRC pass over the resistor clears
# that state, so the whole cell is checked before every write.
foreach cell {laiclamp_timer laiclamp_driver laiclamp_nclamp laiclamp_pclamp laiclamp} {
    load $cell
    select top cell
    drc check
    drc catchup
    select clear
    gds write build/layout/$cell.gds
}

set file [open build/layout/laiclamp_rail.spice w]
puts $file "* Generated by layout/laiclamp.tcl from the drawn rail metal. Do not edit by hand."
puts $file "*=============================================================================="
puts $file "* laiclamp_rail.spice   rail metal resistance of the drawn clamp"
puts $file "*=============================================================================="
puts $file ""
puts $file [format ".param rail_vdd_ohm = %.4f" [dict get $rail vdd_ohm]]
puts $file [format ".param rail_vss_ohm = %.4f" [dict get $rail vss_ohm]]
close $file

puts [format "laiclamp  %.3f x %.3f um  area %.1f um2" \
          [dict get $rail width] [dict get $rail height] [dict get $rail area]]
foreach cell {timer driver pclamp nclamp} {
    puts [format "laiclamp  %-6s at (%.3f, %.3f) um" $cell {*}[dict get $rail $cell]]
}
puts [format "laiclamp  rail VDD %.4f ohm  VSS %.4f ohm  (%d fingers, %d via4 landings)" \
          [dict get $rail vdd_ohm] [dict get $rail vss_ohm] \
          [dict get $rail fingers] [dict get $rail landings]]
puts [format "laiclamp  rail width %.2f um, %.1f um/A at %.2f A" \
          [dict get $rail rail_w] [dict get $rail width_per_amp] $::laiclamp_top_kit(stress_current)]
quit -noprompt
