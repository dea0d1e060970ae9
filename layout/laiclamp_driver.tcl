#==============================================================================
# laiclamp_driver.tcl   trigger driver leaf, drawn in Magic
#==============================================================================

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------

# The schematic of laiclamp_driver holds the same devices, so a change here
# is made there too.  Lengths and widths in um, MOS widths being totals over
# the fingers; the MOS are {w l nf}, and inv1_n is each device of the
# stacked pair.
array set ::laiclamp_driver_size {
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
# laiclamp_driver
#------------------------------------------------------------------------------

# Eleven columns, each a PMOS over an NMOS with both gates on one link at
# its left: inv1, invs, invu and its two squaring stages, the latch's reset
# over its set, the two keeper inverters, the buffer, the T2 drive pair,
# and XPH alone.  Outputs and links cross a channel between the rows on
# metal2; S0, LB and T2 share its lowest metal1 track, T1 and RC run above
# them.  The T1 snubber closes the cell on the right.  Its MIM units lie
# side by side over both rows and the channel, which hold no metal3.
proc draw_laiclamp_driver {} {
    upvar #0 ::laiclamp_driver_size size
    namespace upvar ::laiclamp_draw margin margin res_ring_x res_ring_x \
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
            lassign [laiclamp_draw::mos_size $type {*}$spec($key)] device_w device_h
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
    set width    [expr {$snub_x + $snub_w + 1.2}]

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

    # The MIM's plate keeps 1.34 um from other metal3 (the RC port on the
    # left, the VDD strap above) and 0.1 um from via2 (the VSS strap below)
    set units    $size(snubber_mim_units)
    set unit_w   [expr {$size(snubber_mim_w) + 1.86}]
    set unit_h   [expr {$size(snubber_mim_l) + 0.4}]
    set mim_x    2.5
    set mim_y    [expr {$rail + 0.3 - 0.2}]
    set mim_x2   [expr {$mim_x + $units * $unit_w + ($units - 1) * $mim_space}]
    if {$mim_y + $unit_h - 0.2 > $vdd_y - 1.34} {
        error [format "the snubber MIM reaches %.3f um, within 1.34 um of the VDD strap" \
                   [expr {$mim_y + $unit_h - 0.2}]]
    }

    #--------------------------------------------------------------------------
    # Devices
    #--------------------------------------------------------------------------

    # Each output reaches the channel edge; the hold device's only as far
    # as the T1 track
    foreach {column p n} $columns {
        if {$p ne "-"} {
            lassign [laiclamp_draw::mos_size pfet {*}$spec($p)] - device_h
            set reach [expr {$column eq "hold" ? $t1_y1 : $ch_y2}]
            set device($p) [laiclamp_draw::leg pfet ${cell}_$p $x($column) \
                                [expr {$prow_top - $device_h}] $spec($p) $link($column) \
                                $reach $vdd_y]
        }
        if {$n ne "-" && $n ne "inv1_n"} {
            set device($n) [laiclamp_draw::leg nfet ${cell}_$n $x($column) $nrow_y \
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
    set n1 [laiclamp_draw::mos nfet ${cell}_inv1_n $x(inv1) $nrow_y \
                $n1_w $n1_l $n1_nf bottom $link(inv1) $n1_bands]
    set n1_x1 [expr {[dict get $n1 first] - 0.2}]
    set n1_x2 [expr {[dict get $n1 last] + 0.2}]
    lassign [dict get $n1 bands VSS] vss_y1
    lassign [dict get $n1 bands T1] - t1_top
    laiclamp_draw::rect metal2 $n1_x1 $rail $n1_x2 $vss_y1
    laiclamp_draw::rect metal2 $n1_x1 $t1_top $n1_x2 $ch_y1
    dict set n1 out [list $n1_x1 $n1_x2]
    set device(inv1_n) $n1

    # One n-well over the PMOS row, since its devices sit closer than the
    # well spacing
    laiclamp_draw::rect nwell $x(inv1) [expr {$prow_top - $p_h}] \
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
        laiclamp_draw::rect metal2 $x1 $ch_y1 $x2 $ch_y2
    }

    #--------------------------------------------------------------------------
    # Gate links
    #--------------------------------------------------------------------------

    # Gates fed from the RC track
    foreach {column p n} {inv1 inv1_p inv1_n  invs invs_p invs_n  invu invu_p invu_n} {
        laiclamp_draw::link $link($column) [dict get $device($n) gate_bottom] \
            [dict get $device($p) gate_top] $ch_y1 $ch_y2
        laiclamp_draw::link_track $link($column) $rc_y1 $rc_y2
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
        laiclamp_draw::link $link($column) [dict get $device($n) gate_bottom] \
            [dict get $device($p) gate_top] $ch_y1 $ch_y2
        laiclamp_draw::link_stub [lindex $block($from) 1] $link($column) $stub_y
    }
    laiclamp_draw::link $link(hold) $stub_y [dict get $device(hold_p) gate_top] $ch_y1 $ch_y2
    laiclamp_draw::link_stub [lindex $block(drive) 1] $link(hold) $stub_y

    # The latch's gates are split: S0 from the lowest track to the set
    # device, RS from the second squaring stage to the reset device
    laiclamp_draw::link $link(latch) [dict get $device(set_n) gate_bottom] $t2_y2 $ch_y1 $ch_y2
    laiclamp_draw::link_track $link(latch) $t2_y1 $t2_y2
    set rs_y [expr {$rc_y1 + 0.25}]
    laiclamp_draw::link $link(latch) $rs_y [dict get $device(reset_p) gate_top] $ch_y1 $ch_y2
    laiclamp_draw::link_stub [lindex $block(square2) 1] $link(latch) $rs_y

    #--------------------------------------------------------------------------
    # Channel tracks
    #--------------------------------------------------------------------------

    # RC reaches its metal3 port through the stack on inv1's link
    laiclamp_draw::rect metal1 0 $rc_y1 [expr {$link(invu) + 0.5}] $rc_y2
    laiclamp_draw::via via2 [expr {$link(inv1) + 0.06}] [expr {$rc_y1 + 0.1}] \
        [expr {$link(inv1) + 0.34}] [expr {$rc_y2 - 0.1}]
    laiclamp_draw::port_rect RC metal3 0 $rc_y1 1.3 $rc_y2

    lassign $block(invs) s0_x1
    laiclamp_draw::rect metal1 $s0_x1 $t2_y1 [expr {$link(latch) + 0.5}] $t2_y2
    laiclamp_draw::label_rect S0 metal1 $s0_x1 $t2_y1 [expr {$link(latch) + 0.5}] $t2_y2

    lassign $block(latch) lb_x1
    lassign $block(keep2) - lb_x2
    laiclamp_draw::rect metal1 $lb_x1 $t2_y1 $lb_x2 $t2_y2
    laiclamp_draw::label_rect LB metal1 $lb_x1 $t2_y1 $lb_x2 $t2_y2

    lassign $block(drive) t2_x1
    laiclamp_draw::rect metal1 $t2_x1 $t2_y1 $width $t2_y2
    lassign $block(inv1) t1_x1
    laiclamp_draw::rect metal1 $t1_x1 $t1_y1 $width $t1_y2

    set hold_out [dict get $device(hold_p) out]
    foreach {column y1 y2} [list invs $t2_y1 $t2_y2  latch $t2_y1 $t2_y2  keep2 $t2_y1 $t2_y2 \
                                 drive $t2_y1 $t2_y2  inv1 $t1_y1 $t1_y2] {
        lassign $block($column) x1 x2
        laiclamp_draw::via via1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] \
            [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    lassign $hold_out x1 x2
    laiclamp_draw::via via1 [expr {$x1 + 0.02}] [expr {$t1_y1 + 0.2}] \
        [expr {$x2 - 0.02}] [expr {$t1_y2 - 0.2}]

    # T1 and T2 rise to their metal3 ports at the right edge, clear of the MIM
    foreach {name y1 y2} [list T1 $t1_y1 $t1_y2 T2 $t2_y1 $t2_y2] {
        foreach kind {via1 via2} {
            laiclamp_draw::via $kind [expr {$width - 0.9}] [expr {$y1 + 0.2}] \
                [expr {$width - 0.1}] [expr {$y2 - 0.2}]
        }
        laiclamp_draw::port_rect $name metal3 [expr {$width - 1.0}] $y1 $width $y2
    }

    #--------------------------------------------------------------------------
    # Supplies
    #--------------------------------------------------------------------------

    foreach {net y1 y2} [list VSS 0 $rail VDD $vdd_y $height] {
        laiclamp_draw::rect metal2 0 $y1 $width $y2
        laiclamp_draw::via via2 0.2 [expr {$y1 + 0.3}] [expr {$width - 0.2}] [expr {$y2 - 0.3}]
        laiclamp_draw::port_rect $net metal3 0 $y1 $width $y2
    }

    #--------------------------------------------------------------------------
    # T1 snubber
    #--------------------------------------------------------------------------

    # Resistor upright between the T1 run and the VDD strap, its bottom end
    # dropped onto T1 and its top end lifted to metal4, which joins the
    # MIM units' top plates
    set length $size(snubber_l)
    set snub_y [expr {$t1_y2 + 0.3}]
    set snub_h [expr {$length + 2 * ($res_ring_y + $margin)}]
    laiclamp_draw::place sky130_fd_pr__res_high_po_2p85 ${cell}_snubber \
        $snub_x $snub_y $snub_w $snub_h [list l $length nx 1 guard 1 viagb 100]
    set snub_cx [expr {$snub_x + $snub_w / 2.0}]
    set snub_cy [expr {$snub_y + $snub_h / 2.0}]
    set pad [expr {$length / 2.0 + 0.7}]

    set low [expr {$snub_cy - $pad - 0.6}]
    laiclamp_draw::via via1 [expr {$snub_cx - 0.3}] $low [expr {$snub_cx + 0.3}] [expr {$low + 0.6}]
    laiclamp_draw::rect metal2 [expr {$snub_cx - 0.35}] [expr {$t1_y1 + 0.1}] \
        [expr {$snub_cx + 0.35}] [expr {$low + 0.65}]
    laiclamp_draw::via via1 [expr {$snub_cx - 0.3}] [expr {$t1_y1 + 0.2}] \
        [expr {$snub_cx + 0.3}] [expr {$t1_y2 - 0.2}]

    set high [expr {$snub_cy + $pad}]
    foreach kind {via1 via2 via3} {
        laiclamp_draw::via $kind [expr {$snub_cx - 0.3}] $high [expr {$snub_cx + 0.3}] [expr {$high + 0.6}]
    }

    # Guard ring to the VSS strap on metal2, across the T1 and T2 tracks
    set tie_y [expr {$snub_cy - $length / 2.0 - $res_ring_y}]
    laiclamp_draw::via via1 [expr {$snub_x + 0.5}] [expr {$tie_y - 0.13}] \
        [expr {$snub_x + 1.1}] [expr {$tie_y + 0.13}]
    laiclamp_draw::rect metal2 [expr {$snub_x + 0.45}] 0.2 [expr {$snub_x + 1.15}] [expr {$tie_y + 0.18}]

    #--------------------------------------------------------------------------
    # T1 snubber MIM
    #--------------------------------------------------------------------------

    # Bottom plates merged into the VSS strap.  Each unit's bottom plate
    # contact column, on its right, carries metal4 too, so the top plates
    # are joined by a metal4 bar above the units, which runs on to the
    # resistor's top end.
    set bar_y1 [expr {$mim_y + $unit_h + 0.3}]
    set bar_y2 [expr {$bar_y1 + 0.6}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set unit_x [expr {$mim_x + $unit * ($unit_w + $mim_space)}]
        laiclamp_draw::place sky130_fd_pr__cap_mim_m3_1 ${cell}_snubber_mim$unit $unit_x $mim_y \
            $unit_w $unit_h [list w $size(snubber_mim_w) l $size(snubber_mim_l) nx 1 ny 1]
        laiclamp_draw::rect metal4 [expr {$unit_x + 1.0}] [expr {$mim_y + $unit_h - 1.0}] \
            [expr {$unit_x + 3.0}] $bar_y2
    }
    laiclamp_draw::rect metal3 $mim_x 0 $mim_x2 [expr {$mim_y + 0.5}]
    laiclamp_draw::rect metal4 [expr {$mim_x + 1.0}] $bar_y1 [expr {$snub_cx + 0.45}] $bar_y2
    laiclamp_draw::rect metal4 [expr {$snub_cx - 0.45}] [expr {min($high - 0.15, $bar_y1)}] \
        [expr {$snub_cx + 0.45}] [expr {max($high + 0.75, $bar_y2)}]
    laiclamp_draw::label_rect TZ metal4 [expr {$snub_cx - 0.45}] [expr {$high - 0.15}] \
        [expr {$snub_cx + 0.45}] [expr {$high + 0.75}]

    return [laiclamp_draw::report $cell [list \
        "straps VDD and VSS on metal2 and metal3, [format %.3f $rail] um wide each"]]
}
