#==============================================================================
# laiclamp_draw.tcl   drawing procedures shared by the laiclamp cells
#==============================================================================

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

namespace eval laiclamp_draw {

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

proc laiclamp_draw::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc laiclamp_draw::rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Via with its metal enclosures, from the kit's own drawing procedures
proc laiclamp_draw::via {kind x1 y1 x2 y2} {
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    if {$x2 - $x1 < $least - 1e-6 || $y2 - $y1 < $least - 1e-6} {
        error "$kind at ($x1, $y1) is smaller than $least um"
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    sky130::${kind}_draw
}

proc laiclamp_draw::port_rect {name layer x1 y1 x2 y2} {
    variable ports
    lappend ports [list $name $layer $x1 $y1 $x2 $y2]
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name class inout
    port $name use [expr {$name in {VDD VSS} ? "power" : "signal"}]
}

# Plain label on an inner net, for probes
proc laiclamp_draw::label_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Coordinates that a Magic command returns, in um whatever units the
# session shows
proc laiclamp_draw::in_um {args} {
    set style [lindex [units] 0]
    units default
    set values [{*}$args]
    units $style
    return [lmap value $values {expr {[magic::i2u $value]}}]
}

# Outline of the selection in um
proc laiclamp_draw::selected {} {
    return [in_um select bbox]
}

# Generator name of a res_high_po segment of width w
proc laiclamp_draw::res_device {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# Generator device with its outline's lower left corner at (x, y).  Stops
# when the outline differs from the size expected, which is how a cut or
# resized device shows.
proc laiclamp_draw::place {device instance x y width height parameters} {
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
proc laiclamp_draw::mos_pitch {l nf} {
    return [expr {$nf == 1 ? $l + 0.29 : max(0.48, $l + 0.29)}]
}

# Width and height of a generator MOS with its guard ring
proc laiclamp_draw::mos_size {type w l nf} {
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
proc laiclamp_draw::mos {type instance x y w l nf tie gate_x bands} {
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
proc laiclamp_draw::pin {device k end reach} {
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
proc laiclamp_draw::leg {type instance x y spec gate_x reach rail_y} {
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

# Gate link at x from y1 to y2 across a channel from ch_y1 to ch_y2 whose
# tracks are metal1: metal1 in the rows, metal2 in the channel, and via1
# at each channel edge that the link crosses
proc laiclamp_draw::link {x y1 y2 ch_y1 ch_y2} {
    set x2 [expr {$x + 0.4}]
    if {$y1 < $ch_y1} {
        rect metal1 $x $y1 $x2 [expr {min($y2, $ch_y1 - 0.14)}]
        via via1 [expr {$x + 0.07}] [expr {$ch_y1 - 0.46}] [expr {$x2 - 0.07}] [expr {$ch_y1 - 0.2}]
    }
    if {$y2 > $ch_y2} {
        rect metal1 $x [expr {max($y1, $ch_y2 + 0.14)}] $x2 $y2
        via via1 [expr {$x + 0.07}] [expr {$ch_y2 + 0.2}] [expr {$x2 - 0.07}] [expr {$ch_y2 + 0.46}]
    }
    if {$y1 < $ch_y2 && $y2 > $ch_y1} {
        rect metal2 $x [expr {max($y1, $ch_y1 - 0.46)}] $x2 [expr {min($y2, $ch_y2 + 0.46)}]
    }
}

# Gate link at x1 fed from the metal1 track between y1 and y2
proc laiclamp_draw::link_track {x1 y1 y2} {
    via via1 [expr {$x1 + 0.07}] [expr {$y1 + 0.1}] [expr {$x1 + 0.33}] [expr {$y2 - 0.1}]
}

# Gate link at x1 fed on metal2 from an output block ending at from_x
proc laiclamp_draw::link_stub {from_x x1 y} {
    rect metal2 [expr {$from_x - 0.1}] $y [expr {$x1 + 0.4}] [expr {$y + 0.7}]
}

#------------------------------------------------------------------------------
# Outline report
#------------------------------------------------------------------------------

# Rail straps across a leaf of the given width, on metal2 with a via2 row
# under the metal3 port, the first net from y = 0 and the second from top_y
# to height, each rail wide
proc laiclamp_draw::straps {width rail first second top_y height} {
    foreach {net y1 y2} [list $first 0 $rail $second $top_y $height] {
        rect metal2 0 $y1 $width $y2
        via via2 0.2 [expr {$y1 + 0.3}] [expr {$width - 0.2}] [expr {$y2 - 0.3}]
        port_rect $net metal3 0 $y1 $width $y2
    }
}


proc laiclamp_draw::report {cell {notes {}}} {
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
# Tap rings
#------------------------------------------------------------------------------

# Tap ring on its centre line, with li and metal1 all round
proc laiclamp_draw::tap_ring {tap contact x1 y1 x2 y2 width} {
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
# Top-level helpers
#------------------------------------------------------------------------------

namespace eval laiclamp_top {
    variable offset   ;# leaf origin in the top cell, by instance
}

proc laiclamp_top::rect {layer x1 y1 x2 y2} {
    laiclamp_draw::rect $layer $x1 $y1 $x2 $y2
}

# Current box in um
proc laiclamp_top::box_um {} {
    return [laiclamp_draw::in_um box values]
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
    set outline [laiclamp_draw::selected]
    select clear
    return $outline
}

# Leaf placed with its outline's lower left corner at (x, y), snapped to
# the 5 nm grid
proc laiclamp_top::place {cell instance x y} {
    variable offset
    set x [laiclamp_draw::snap $x]
    set y [laiclamp_draw::snap $y]
    lassign [outline $cell] x1 y1
    load laiclamp
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    lassign [laiclamp_draw::selected] px py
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
    box values [laiclamp_draw::snap $x1]um [laiclamp_draw::snap $y1]um \
               [laiclamp_draw::snap $x2]um [laiclamp_draw::snap $y2]um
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
    laiclamp_draw::via via3 [expr {$x1 + 0.1}] [expr {$strap_y1 + 0.3}] \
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
    box values [laiclamp_draw::snap $x1]um [laiclamp_draw::snap $y1]um \
               [laiclamp_draw::snap $x2]um [laiclamp_draw::snap $y2]um
    label $name c $layer
}
