#==============================================================================
# laiclamp_hold.tcl   holding-mode leaf, drawn in Magic
#==============================================================================

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------

# The schematic of laiclamp_hold holds the same devices, so a change here is
# made there too.  Lengths and widths in um; the MOS are {w l nf}, each a
# single finger.
array set ::laiclamp_hold_size {
    d1                  {8     1     1}
    d2                  {8     1     1}
    nm                  {2     1     1}
    no                  {8     1     1}
    nen                 {4     0.18  1}
    pm                  {5     1     1}
    par                 {4     0.18  1}
    prt                 {0.5   15    1}
    nrd                 {4     1     1}
    nsk                 {0.42  1     1}
    nid                 {1     0.18  1}
    pi                  {0.42  4     1}
    ni                  {4     0.18  1}
    pka                 {0.42  1     1}
    nka                 {1     0.18  1}
    nkb                 {0.42  1     1}
    cf                  {2     2     1}

    rail_w              1.2
    track_w             0.5
    track_pitch         0.8
}

#------------------------------------------------------------------------------
# laiclamp_hold
#------------------------------------------------------------------------------

# One row of devices between a VDD strap along the bottom and a VSS strap
# along the top.  A column holds a PMOS standing on VDD, an NMOS hanging
# from VSS, or one of each, with the gate links at the column's left; the
# NMOS beside the first in the last column bring their own links.  Nets run
# on metal3 tracks across the row, each in a slot of its own, and drop to
# the drain and source pins on metal2 and to the gate links on a via1 and
# via2 stack.  RC enters at the left edge, T1 and T2 at the right.
proc draw_laiclamp_hold {} {
    upvar #0 ::laiclamp_hold_size size
    namespace upvar ::laiclamp_draw margin margin
    set cell laiclamp_hold
    load $cell
    set rail  $size(rail_w)
    set track $size(track_w)

    #--------------------------------------------------------------------------
    # Devices and nets
    #--------------------------------------------------------------------------

    # Each device as {key type drain gate source}; a column lists its PMOS
    # first, then its NMOS from left to right
    set columns {
        {{no   nfet  RC    X     Y}}
        {{nm   nfet  X     X     Y}}
        {{nen  nfet  Y     F     VSS}}
        {{d2   pfet  X     X     N1}}
        {{d1   pfet  N1    N1    VDD}}
        {{pm   pfet  F     N1    VDD}}
        {{par  pfet  F     T2    VDD}  {nid  nfet  S     IDLE  VSS}}
        {{pka  pfet  FB    F     VDD}  {nka  nfet  FB    F     VSS}}
        {{pi   pfet  IDLE  T1    VDD}  {ni   nfet  IDLE  T1    VSS}}
        {{prt  pfet  G     FB    VDD}  {nkb  nfet  F     FB    VSS}
         {nrd  nfet  G     G     VSS}  {nsk  nfet  F     G     S}
         {cf   nfet  VSS   F     VSS}}
    }

    # Track slots from the bottom.  Slots of nets that never share a column
    # may repeat; a PMOS's gate slot lies below its column's NMOS gate slot
    # when the two gates differ, since their links share one line.  Drops in
    # the last column stay above slot 1, clear of the metal1 gate contacts
    # that run along the whole 15 um of XPRT.
    array set slot {
        Y     0
        N1    0
        T2    1
        X     2
        T1    2
        RC    3
        F     3
        FB    4
        G     5
        IDLE  7
        S     8
    }

    #--------------------------------------------------------------------------
    # Floorplan
    #--------------------------------------------------------------------------

    set tall 0.0
    foreach column $columns {
        foreach item $column {
            lassign $item key type
            lassign [laiclamp_draw::mos_size $type {*}$size($key)] - device_h
            set tall [expr {max($tall, $device_h)}]
        }
    }
    set row_y1  [expr {$rail + 0.3}]
    set row_y2  [expr {$row_y1 + $tall}]
    set vss_y   [expr {$row_y2 + 0.3}]
    set height  [expr {$vss_y + $rail}]
    set slot_y0 [expr {$row_y1 + 0.95}]
    set slots   [expr {int(($row_y2 - 0.95 - $slot_y0) / $size(track_pitch)) + 1}]
    foreach {net k} [array get slot] {
        if {$k >= $slots} {
            error "$cell: net $net is given slot $k of $slots"
        }
        set track_y($net) [expr {$slot_y0 + $k * $size(track_pitch)}]
    }

    #--------------------------------------------------------------------------
    # Devices
    #--------------------------------------------------------------------------

    # Drops on each net as {x kind}, kind pin or gate
    array set drops {}
    set next_link 0.45
    foreach column $columns {
        set x [expr {$next_link + 1.15}]
        set right $x
        set link $next_link
        set shared {}
        set nmos 0
        set n_right $x
        foreach item $column {
            lassign $item key type drain gate source
            lassign $size($key) w l nf
            lassign [laiclamp_draw::mos_size $type $w $l $nf] device_w device_h
            if {$type eq "pfet"} {
                set y $row_y1
                set tie bottom
                set rail_net VDD
            } else {
                set y [expr {$row_y2 - $device_h}]
                set tie top
                set rail_net VSS
                if {[incr nmos] > 1} {
                    set link [expr {$n_right + 0.4}]
                    set x [expr {$link + 1.15}]
                }
                set n_right [expr {$x + $device_w}]
            }
            set device [laiclamp_draw::mos $type ${cell}_$key $x $y $w $l $nf $tie $link {}]
            set right [expr {max($right, $x + $device_w)}]
            set far [expr {$tie eq "top" ? "bottom" : "top"}]
            set rail_y [expr {$tie eq "top" ? $vss_y + $rail / 2.0 : $rail / 2.0}]

            # Strip 0 is the source and strip 1 the drain
            foreach k {0 1} net [list $source $drain] {
                if {$net eq $rail_net} {
                    laiclamp_draw::pin $device $k $tie $rail_y
                } else {
                    laiclamp_draw::pin $device $k $far $track_y($net)
                    lappend drops($net) [list [lindex [dict get $device strips] $k] pin]
                    set tie_y [dict get $device tie_y]
                    set reach [expr {$track_y($net) + ($tie eq "top" ? 0.19 : -0.19)}]
                    if {abs($reach - $tie_y) < 0.33} {
                        error "$cell: $key's $net pin comes within reach of its ring tie"
                    }
                }
            }

            # A ring whose source is not the rail reaches the strap on its own
            if {$source ne $rail_net} {
                set tie_y [dict get $device tie_y]
                laiclamp_draw::rect metal2 [dict get $device first] \
                    [expr {min($tie_y, $rail_y)}] [dict get $device last] \
                    [expr {max($tie_y, $rail_y)}]
            }

            # Gate link, one line for a PMOS and the NMOS above it that
            # share a gate
            set link_y1 [expr {min([dict get $device gate_bottom], $track_y($gate) - 0.25)}]
            set link_y2 [expr {max([dict get $device gate_top], $track_y($gate) + 0.25)}]
            if {$type eq "nfet" && [dict exists $shared $link] &&
                [lindex [dict get $shared $link] 0] eq $gate} {
                set link_y1 [lindex [dict get $shared $link] 1]
            } elseif {$type eq "nfet" && [dict exists $shared $link] &&
                      $link_y1 < [lindex [dict get $shared $link] 2] + 0.3} {
                error "$cell: $key's gate link meets the PMOS link below it"
            } else {
                lappend drops($gate) [list $link gate]
            }
            laiclamp_draw::rect metal1 $link $link_y1 [expr {$link + 0.4}] $link_y2
            if {$type eq "pfet"} {
                dict set shared $link [list $gate $link_y1 $link_y2]
            }
        }
        set next_link [expr {$right + 0.4}]
    }
    set row_x2 [expr {$next_link - 0.4}]

    # One n-well over the tall PMOS, so that no well edges meet between them
    set pwell_x {}
    foreach key {d2 d1 pm} {
        select cell ${cell}_$key
        lassign [laiclamp_draw::selected] x1 - x2
        select clear
        lappend pwell_x $x1 $x2
    }
    laiclamp_draw::rect nwell [tcl::mathfunc::min {*}$pwell_x] $row_y1 \
        [tcl::mathfunc::max {*}$pwell_x] $row_y2

    #--------------------------------------------------------------------------
    # Tracks
    #--------------------------------------------------------------------------

    set width [expr {$row_x2 + 1.6}]
    set ends(RC) 0.0
    set ends(T1) $width
    set ends(T2) $width
    foreach net [array names drops] {
        set y $track_y($net)
        set xs {}
        foreach drop $drops($net) {
            lassign $drop x kind
            if {$kind eq "pin"} {
                laiclamp_draw::via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] \
                    [expr {$x + 0.14}] [expr {$y + 0.14}]
                lappend xs [expr {$x - 0.19}] [expr {$x + 0.19}]
            } else {
                foreach kind {via1 via2} {
                    laiclamp_draw::via $kind [expr {$x + 0.06}] [expr {$y - 0.14}] \
                        [expr {$x + 0.34}] [expr {$y + 0.14}]
                }
                lappend xs [expr {$x + 0.01}] [expr {$x + 0.39}]
            }
        }
        if {[info exists ends($net)]} {
            lappend xs $ends($net)
        }
        set track_x($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        laiclamp_draw::rect metal3 {*}[lindex $track_x($net) 0] [expr {$y - $track / 2.0}] \
            {*}[lindex $track_x($net) 1] [expr {$y + $track / 2.0}]
    }

    # Nets sharing a slot must leave the metal3 spacing between them
    foreach a [array names track_x] {
        foreach b [array names track_x] {
            if {$a < $b && $slot($a) == $slot($b)} {
                lassign $track_x($a) a1 a2
                lassign $track_x($b) b1 b2
                if {$a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
                    error "$cell: tracks $a and $b overlap in slot $slot($a)"
                }
            }
        }
    }

    foreach {net x1 x2} [list RC {*}$track_x(RC) T1 [expr {$width - 1.0}] $width \
                              T2 [expr {$width - 1.0}] $width] {
        set y $track_y($net)
        laiclamp_draw::port_rect $net metal3 $x1 [expr {$y - $track / 2.0}] $x2 \
            [expr {$y + $track / 2.0}]
    }
    foreach net {X Y N1 F FB G S IDLE} {
        lassign $track_x($net) x1 x2
        set y $track_y($net)
        laiclamp_draw::label_rect $net metal3 $x1 [expr {$y - $track / 2.0}] $x2 \
            [expr {$y + $track / 2.0}]
    }

    #--------------------------------------------------------------------------
    # Straps
    #--------------------------------------------------------------------------

    laiclamp_draw::straps $width $rail VDD VSS $vss_y $height

    return [laiclamp_draw::report $cell [list \
        "straps VDD and VSS on metal2 and metal3, [format %.3f $rail] um wide each"]]
}
