#==============================================================================
# laiclamp.tcl   clamp leaves and assembled clamp, drawn in Magic
#==============================================================================

#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

set layout_dir [file dirname [file normalize [info script]]]
foreach file {laiclamp_draw laiclamp_timer laiclamp_driver laiclamp_hold laiclamp_arrays} {
    source [file join $layout_dir $file.tcl]
}

#------------------------------------------------------------------------------
# Sizes and kit values
#------------------------------------------------------------------------------

# Lengths in um.  The stripes and comb fingers are metal5 (width and
# spacing 1.6 um at least); metal3 and metal4 over 3 um wide keep
# wide_space from their neighbours.
array set ::laiclamp_top_size {
    stripe_w        3.2
    finger_w        3.2
    met5_space      1.6
    gate_w          2.0
    met_space       0.3
    wide_space      0.4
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
# laiclamp
#------------------------------------------------------------------------------

# Timer on the left; the driver to its right along the top and the hold
# under it; PMOS array below and NMOS array above at the right, their rings
# facing.  VDD stripe along the top and VSS stripe along the bottom, both
# metal5, with interleaved comb fingers over the arrays.  Returns the rail
# figures as a dict.
proc draw_laiclamp {} {
    upvar #0 ::laiclamp_top_size size
    upvar #0 ::laiclamp_top_kit kit
    set space $size(met_space)
    set wide  $size(gate_w)

    #--------------------------------------------------------------------------
    # Leaf outlines and pins
    #--------------------------------------------------------------------------

    foreach cell {timer driver hold nclamp pclamp} {
        lassign [laiclamp_top::outline laiclamp_$cell] x1 y1 x2 y2
        set width($cell)  [expr {$x2 - $x1}]
        set height($cell) [expr {$y2 - $y1}]
    }

    #--------------------------------------------------------------------------
    # Floorplan
    #--------------------------------------------------------------------------

    # PMOS array in a p-tap ring, NMOS array above it
    set ring_out [expr {$size(ring_space) + $size(ring_w)}]
    set stack [expr {$height(pclamp) + 2 * $ring_out + $size(ring_gap) + $height(nclamp)}]
    set cell_h [expr {max($height(timer), $height(hold) + $height(driver),
                          $stack + 2 * ($size(stripe_w) + $space))}]
    set pclamp_y [laiclamp_draw::snap [expr {($cell_h - $stack) / 2.0 + $ring_out}]]
    set nclamp_y [expr {$pclamp_y + $height(pclamp) + $ring_out + $size(ring_gap)}]

    # Driver against the top edge, its VDD strap under the VDD stripe, and
    # the hold against the bottom edge, its VSS strap joined to the
    # driver's
    set driver_x [expr {$width(timer) + $size(wide_space)}]
    set driver_y [laiclamp_draw::snap [expr {$cell_h - $height(driver)}]]
    set driver_r [expr {$driver_x + $width(driver)}]
    set hold_r   [expr {$driver_x + $width(hold)}]

    # Room right of the hold for its T1 riser
    set gate_x1  [expr {max($driver_r, $hold_r + 1.0) + $space}]
    set gate_x2  [expr {$gate_x1 + $wide}]
    set array_x  [expr {$gate_x2 + $space + $ring_out}]
    set cell_w   [expr {$array_x + max($width(nclamp), $width(pclamp) + $ring_out + $size(implant))}]

    load laiclamp
    laiclamp_top::place laiclamp_timer  xtimer  0 0
    laiclamp_top::place laiclamp_driver xdriver $driver_x $driver_y
    laiclamp_top::place laiclamp_hold   xhold   $driver_x 0
    laiclamp_top::place laiclamp_pclamp xpclamp $array_x $pclamp_y
    laiclamp_top::place laiclamp_nclamp xnclamp $array_x $nclamp_y

    foreach {cell instance names} {timer xtimer {RC VDD VSS} driver xdriver {RC T1 T2 VDD VSS}
                                   hold xhold {RC T1 T2 VDD VSS}
                                   nclamp xnclamp {T1 VDD VSS} pclamp xpclamp {T2 VDD VSS}} {
        foreach name $names {
            set pin($cell,$name) [laiclamp_top::pin_of laiclamp_$cell $instance $name]
        }
    }

    #--------------------------------------------------------------------------
    # RC
    #--------------------------------------------------------------------------

    # Straight from the timer's tall port into the driver's and the hold's
    lassign $pin(timer,RC) timer_x1 timer_y1 - timer_y2
    foreach cell {driver hold} {
        lassign $pin($cell,RC) - y1 x2 y2
        if {$y2 < $timer_y1 + 0.3 || $y1 > $timer_y2 - 0.3} {
            error "the $cell's RC port is out of reach of the timer's"
        }
        laiclamp_top::rect metal3 $timer_x1 $y1 $x2 $y2
    }
    lassign $pin(driver,RC) - y1 - y2
    laiclamp_top::tag RC metal3 $timer_x1 $y1 $driver_x $y2

    #--------------------------------------------------------------------------
    # T1 and T2
    #--------------------------------------------------------------------------

    # metal3 from the driver's right edge along a short column, then metal2
    # into the array's gate port.  Both columns share one track, so T1 must
    # leave the driver above T2.  A stub grows up from its port only, since
    # the T1 port sits one spacing above the T2 port.  The T2 column runs on
    # down to the hold's T2 port.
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
        if {$name eq "T2"} {
            set low [expr {min($low, [lindex $pin(hold,T2) 1])}]
        }
        lappend columns $low $high

        laiclamp_top::rect metal3 $port_x1 $port_y1 $driver_r $port_y2
        laiclamp_top::rect metal3 $driver_r $stub_y1 $gate_x2 $stub_y2
        laiclamp_top::rect metal3 $gate_x1 $low $gate_x2 $high
        laiclamp_top::rect metal2 $gate_x1 $bus_y1 $array_x $bus_y2
        laiclamp_top::rect metal2 $gate_x1a $gate_y1 $gate_x2a $gate_y2
        laiclamp_draw::via via2 [expr {$gate_x1 + 0.2}] [expr {$bus_y1 + 0.2}] \
            [expr {$gate_x2 - 0.2}] [expr {$bus_y2 - 0.2}]
        laiclamp_top::tag $name metal3 $gate_x1 $low $gate_x2 $high
    }
    lassign $columns t1_low - - t2_high
    if {$t2_high + $space > $t1_low} {
        error "T1 and T2 columns overlap: T1 must leave the driver above T2"
    }

    # The hold's T2 runs straight into its column.  Its T1 climbs on metal4
    # beside the hold's right edge, over the T2 column's foot, to the T1
    # stub.
    lassign $pin(hold,T2) - y1 x2 y2
    laiclamp_top::rect metal3 $x2 $y1 $gate_x1 $y2
    lassign $pin(hold,T1) - y1 x2 y2
    lassign $pin(driver,T1) - stub_y1 - stub_y2
    set riser_x1 [expr {$x2 + 0.2}]
    set riser_x2 [expr {$riser_x1 + 0.6}]
    if {$riser_x2 + $space > $gate_x1} {
        error "no room for the hold's T1 riser left of the gate columns"
    }
    laiclamp_top::rect metal3 $x2 $y1 $riser_x2 $y2
    laiclamp_top::rect metal4 $riser_x1 $y1 $riser_x2 $stub_y2
    laiclamp_draw::via via3 [expr {$riser_x1 + 0.14}] [expr {$y1 + 0.09}] \
        [expr {$riser_x2 - 0.14}] [expr {$y2 - 0.09}]
    laiclamp_draw::via via3 [expr {$riser_x1 + 0.14}] [expr {$stub_y1 + 0.2}] \
        [expr {$riser_x2 - 0.14}] [expr {$stub_y2 - 0.2}]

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
    laiclamp_draw::tap_ring psd psc $ring_x1 $ring_y1 $ring_x2 $ring_y2 $size(ring_w)
    lassign $pin(pclamp,VSS) band_x1 band_y1 band_x2
    laiclamp_draw::via via1 [expr {$ring_x1 + 0.3}] [expr {$ring_y1 - 0.13}] \
        [expr {$ring_x2 - 0.3}] [expr {$ring_y1 + 0.13}]
    laiclamp_top::rect metal2 $band_x1 [expr {$ring_y1 - 0.3}] $band_x2 [expr {$ring_y1 + 0.3}]
    laiclamp_top::rect metal3 $band_x1 [expr {$ring_y1 - 0.3}] $band_x2 [expr {$band_y1 + 0.3}]
    laiclamp_draw::via via2 [expr {$band_x1 + 0.3}] [expr {$ring_y1 - 0.14}] \
        [expr {$band_x2 - 0.3}] [expr {$ring_y1 + 0.14}]

    #--------------------------------------------------------------------------
    # Stripes and straps of the timer and driver
    #--------------------------------------------------------------------------

    set stripe(VSS) [list 0 0 $cell_w $size(stripe_w)]
    set stripe(VDD) [list 0 [expr {$cell_h - $size(stripe_w)}] $cell_w $cell_h]
    foreach net {VDD VSS} {
        laiclamp_top::pin $net metal5 {*}$stripe($net)
    }

    # The timer's MIM covers its VSS strap but for the right end, where one
    # tie reaches the stripe.  The hold's VSS strap meets the driver's, and
    # the driver's ties reach the VSS stripe over the hold, past the hold's
    # RC track; the hold's VDD strap, under the VSS stripe, climbs on
    # metal4 to the driver's VDD strap at the right end, clear of the
    # snubber's metal4.
    lassign $pin(hold,VSS) - - - hold_vss
    lassign $pin(driver,VSS) - driver_vss
    laiclamp_top::rect metal2 $driver_x $hold_vss $hold_r $driver_vss
    laiclamp_top::rect metal3 $driver_x $hold_vss $hold_r $driver_vss

    set vdd_x1 [expr {[lindex [laiclamp_top::pin_of laiclamp_driver xdriver TZ] 2] + 0.4}]
    set vdd_x2 [expr {$vdd_x1 + 1.0}]
    lassign $pin(hold,VDD) - hold_y1 - hold_y2
    lassign $pin(driver,VDD) - driver_y1 - driver_y2
    laiclamp_top::rect metal4 $vdd_x1 [expr {$hold_y1 + 0.1}] $vdd_x2 [expr {$driver_y2 - 0.1}]
    foreach {y1 y2} [list $hold_y1 $hold_y2 $driver_y1 $driver_y2] {
        laiclamp_draw::via via3 [expr {$vdd_x1 + 0.1}] [expr {$y1 + 0.2}] \
            [expr {$vdd_x2 - 0.1}] [expr {$y2 - 0.2}]
    }

    set rc_end [lindex $pin(hold,RC) 2]
    laiclamp_top::tie [expr {$width(timer) - 1.8}] [expr {$width(timer) - 0.1}] \
        $pin(timer,VSS) $stripe(VSS)
    lassign $pin(driver,VSS) x1 y1 x2 y2
    laiclamp_top::tie [expr {$rc_end + $size(wide_space)}] [expr {$vdd_x1 - $size(wide_space)}] \
        [list $x1 $y1 $x2 [expr {$y2 - 0.1}]] $stripe(VSS)
    laiclamp_top::tie [expr {$driver_x + $space}] $vdd_x2 $pin(driver,VDD) $stripe(VDD)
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
                timer [list 0 0] driver [list $driver_x $driver_y] hold [list $driver_x 0] \
                pclamp [list $array_x $pclamp_y] nclamp [list $array_x $nclamp_y]]
}

#------------------------------------------------------------------------------
# Run as a script from the project root
#------------------------------------------------------------------------------

file mkdir build/layout
foreach cell {laiclamp_timer laiclamp_driver laiclamp_hold laiclamp_nclamp laiclamp_pclamp} {
    draw_$cell
}
set rail [draw_laiclamp]

# Magic writes a res_high_po's RPM layer only the first time that the
# resistor goes into a GDS in a session, and the top holds the timer's
# and the driver's resistors again.  A DRC pass over the resistor clears
# that state, so the whole cell is checked before every write.
foreach cell {laiclamp_timer laiclamp_driver laiclamp_hold laiclamp_nclamp laiclamp_pclamp laiclamp} {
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
foreach cell {timer driver hold pclamp nclamp} {
    puts [format "laiclamp  %-6s at (%.3f, %.3f) um" $cell {*}[dict get $rail $cell]]
}
puts [format "laiclamp  rail VDD %.4f ohm  VSS %.4f ohm  (%d fingers, %d via4 landings)" \
          [dict get $rail vdd_ohm] [dict get $rail vss_ohm] \
          [dict get $rail fingers] [dict get $rail landings]]
puts [format "laiclamp  rail width %.2f um, %.1f um/A at %.2f A" \
          [dict get $rail rail_w] [dict get $rail width_per_amp] $::laiclamp_top_kit(stress_current)]
quit -noprompt
