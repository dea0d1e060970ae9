#==============================================================================
# laiclamp_arrays.tcl   NMOS and PMOS clamp arrays, drawn in Magic
#==============================================================================

#------------------------------------------------------------------------------
# Array helpers
#------------------------------------------------------------------------------

namespace eval laiclamp_arrays {}

proc laiclamp_arrays::rect {layer x1 y1 x2 y2} {
    laiclamp_draw::rect $layer $x1 $y1 $x2 $y2
}

proc laiclamp_arrays::port_rect {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name class inout
    port $name use [expr {$name in {VDD VSS} ? "power" : "signal"}]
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
        laiclamp_draw::tap_ring nsd nsc $ring_x1 [expr {-$ring_y}] $ring_x2 $ring_y $ring_w
    } else {
        laiclamp_draw::tap_ring psd psc $ring_x1 [expr {-$ring_y}] $ring_x2 $ring_y $ring_w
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
