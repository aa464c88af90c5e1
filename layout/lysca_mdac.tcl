# ==============================================================================
# lysca_mdac.tcl : drawn leaves and top cell of the MDAC core
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/lysca_mdac.tcl     (writes $LAYOUT_DIR/lysca_mdac.gds, default build/layout)

set layout_dir [file dirname [file normalize [info script]]]
set out_dir build/layout
if {[info exists ::env(LAYOUT_DIR)]} { set out_dir $::env(LAYOUT_DIR) }
file mkdir $out_dir

drc off
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# Coordinates are in um. Every helper draws through ::mirror, so a side drawn
# with mirror -1 is the same code reflected about y = 0.

set mirror 1

proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc at {y} { return [expr {$::mirror * $y}] }

proc setbox {x1 y1 x2 y2} {
    set y1 [at $y1]
    set y2 [at $y2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# a contact of the given type centred on (x, y)
proc via {type x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# every port is also kept, with its layer and box, until write_cell files it
# under its cell for the parent's straps
set drawn_ports {}
set leaf_ports [dict create]

proc port_label {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    lappend ::drawn_ports [list $name $layer {*}[box values]]
}

proc net_label {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

# generated device centred on (x, y)
proc place {model name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    # the bounding box is centred on the device; the MIM's abutment box is not
    select cell $name
    set bbox [box values]
    set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    move to [expr {[lindex $bbox 0] + [grid $x] - $cx}] \
            [expr {[lindex $bbox 1] + [grid [at $y]] - $cy}]
    select clear
}

# ------------------------------------------------------------------------------
# Switch transistor
# ------------------------------------------------------------------------------
# Fingers of width w alternate between terminal A (even strips, strapped in
# metal2 on the lower half) and terminal B (odd strips, upper half). The gates
# are strapped in metal1 above and below the fingers and joined on the left.
# The guard ring is contacted on its upper side only. Returns a dict of the
# stub positions: a_y and b_y (at x), gate_x and gate_y, body_x and body_y.

# via1 from each source and drain strip to its metal2 strap: even strips
# (terminal A) between a1 and a2, odd strips (terminal B) between b1 and b2
proc strip_vias {x span pitch nf a1 a2 b1 b2} {
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set sx [expr {$x - $span + $strip * $pitch}]
        if {$strip % 2 == 0} {
            lassign [list $a1 $a2] y1 y2
        } else {
            lassign [list $b1 $b2] y1 y2
        }
        # metal1 past the via ends, because the strip of the device does not
        # count as enclosure across the cell boundary
        rect metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.1}] [expr {$sx + 0.13}] [expr {$y2 + 0.1}]
        rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
    }
}

proc mos {model name w l nf x y} {
    # finger pitch of the generator, checked at l = 0.15 and 0.35
    if {$l <= 0.15} { set pitch 0.48 } else { set pitch [expr {$l + 0.29}] }
    set pmos [string match *pfet* $model]
    set span [expr {$nf * $pitch / 2.0}]
    set ring_x [expr {$span + 0.145 + 0.51}]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.915 : 0.87)}]
    set tap [expr {$::mirror > 0 ? "viagt" : "viagb"}]
    place $model $name $x $y w $w l $l nf $nf $tap 100

    # gate straps
    set gate_x [expr {$x - $ring_x - 0.5}]
    set last_gate [expr {$x + $span - $pitch / 2.0 + 0.16}]
    set bar_low [expr {$w / 2.0 + 0.16}]
    set bar_high [expr {$w / 2.0 + 0.435}]
    foreach side {1 -1} {
        rect metal1 [expr {$gate_x - 0.15}] [expr {$y + $side * $bar_low}] \
                    $last_gate [expr {$y + $side * $bar_high}]
    }
    set gate_top [expr {$y + $ring_y + 1.0}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$y - $bar_high}] \
                [expr {$gate_x + 0.15}] $gate_top
    rect metal1 [expr {$gate_x - 0.25}] [expr {$gate_top - 0.5}] \
                [expr {$gate_x + 0.25}] $gate_top
    via via1 $gate_x [expr {$gate_top - 0.25}]
    rect metal2 [expr {$gate_x - 0.25}] [expr {$gate_top - 0.5}] \
                [expr {$gate_x + 0.25}] [expr {$gate_top + 0.8}]
    via via2 $gate_x [expr {$gate_top + 0.55}]

    # source and drain straps
    set low_a [expr {$y - $w / 2.0 + 0.15}]
    set high_b [expr {$y + $w / 2.0 - 0.15}]
    rect metal2 [expr {$x - $span - 0.2}] $low_a [expr {$x + $span + 0.2}] [expr {$y - 0.25}]
    rect metal2 [expr {$x - $span - 0.2}] [expr {$y + 0.25}] [expr {$x + $span + 0.2}] $high_b
    strip_vias $x $span $pitch $nf [expr {$low_a + 0.1}] [expr {$y - 0.35}] \
        [expr {$y + 0.35}] [expr {$high_b - 0.1}]
    set mid_a [expr {($low_a + $y - 0.25) / 2.0}]
    set mid_b [expr {($high_b + $y + 0.25) / 2.0}]

    # body tap strap, from the top of the ring
    set body_x [expr {$x + $ring_x - 0.45}]
    return [dict create a_y $mid_a b_y $mid_b \
                gate_x $gate_x gate_y [expr {$gate_top + 0.55}] \
                body_x $body_x body_y [expr {$y + $ring_y - 0.1}]]
}

# vertical stub from a contact at (x, y0) to a bus at y1, contact at the bus
proc stub {layer x y0 y1 {width 0.5} {bus_via ""}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    if {$bus_via ne ""} { via $bus_via $x $y1 }
}

# ------------------------------------------------------------------------------
# Narrow transistors, MIM plates and stacked landings
# ------------------------------------------------------------------------------

# A switch under 1.8 um wide has no room for the split straps of mos, so its
# single finger leaves sideways on metal2: terminal A to the left of the gate
# strap and terminal B to the right of the ring. Returns the same keys as mos
# plus a_x and b_x, both stubs starting at the device centre line.
proc mos_narrow {model name w l x y} {
    if {$l <= 0.15} { set pitch 0.48 } else { set pitch [expr {$l + 0.29}] }
    set pmos [string match *pfet* $model]
    set ring_x [expr {$pitch / 2.0 + 0.145 + 0.51}]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.915 : 0.87)}]
    set tap [expr {$::mirror > 0 ? "viagt" : "viagb"}]
    place $model $name $x $y w $w l $l nf 1 $tap 100

    # gate straps
    set gate_x [expr {$x - $ring_x - 0.5}]
    set bar_low [expr {$w / 2.0 + 0.16}]
    set bar_high [expr {$w / 2.0 + 0.435}]
    foreach side {1 -1} {
        rect metal1 [expr {$gate_x - 0.15}] [expr {$y + $side * $bar_low}] \
                    [expr {$x + 0.16}] [expr {$y + $side * $bar_high}]
    }
    set gate_top [expr {$y + $ring_y + 1.0}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$y - $bar_high}] \
                [expr {$gate_x + 0.15}] $gate_top
    rect metal1 [expr {$gate_x - 0.25}] [expr {$gate_top - 0.5}] \
                [expr {$gate_x + 0.25}] $gate_top
    via via1 $gate_x [expr {$gate_top - 0.25}]
    rect metal2 [expr {$gate_x - 0.25}] [expr {$gate_top - 0.5}] \
                [expr {$gate_x + 0.25}] [expr {$gate_top + 0.8}]
    via via2 $gate_x [expr {$gate_top + 0.55}]

    # source and drain out sideways
    set a_x [expr {$x - $ring_x - 1.4}]
    set b_x [expr {$x + $ring_x + 0.7}]
    foreach strip {0 1} end [list $a_x $b_x] {
        set sx [expr {$x + ($strip - 0.5) * $pitch}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.215}] [expr {$sx + 0.13}] [expr {$y + 0.215}]
        via via1 $sx $y 0.26
        rect metal2 [expr {min($sx - 0.13, $end - 0.2)}] [expr {$y - 0.16}] \
                    [expr {max($sx + 0.13, $end + 0.2)}] [expr {$y + 0.16}]
        via via2 $end $y
    }
    return [dict create a_x $a_x a_y $y b_x $b_x b_y $y \
                gate_x $gate_x gate_y [expr {$gate_top + 0.55}] \
                body_x [expr {$x + $ring_x - 0.45}] body_y [expr {$y + $ring_y - 0.1}]]
}

# MIM capacitor centred on (x, y); returns the x of its top-plate stub
# (metal4) and of its bottom-plate stub (metal3), and the y of the plate edges.
# The generator stops at 30 um, and the op-amp's bias capacitors are 31 um, so
# its limit is raised to the size asked; both DRC decks accept the plate.
proc mim {name w l x y} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $l wmax [expr {max(30, $w)}] \
          lmax [expr {max(30, $l)}]
    return [dict create top_x [expr {$x - $w / 2.0 + 0.6}] \
                bottom_x [expr {$x + $w / 2.0 + 0.43}] \
                top_edge [expr {$l / 2.0 - 1.0}] bottom_edge [expr {$l / 2.0}]]
}

# stub end on a metal2 bus; metal4 steps down through a metal3 pad with via3
# and via2 side by side
proc land {layer x y} {
    switch $layer {
        metal1 { via via1 $x $y }
        metal3 { via via2 $x $y }
        metal4 {
            via via3 $x $y
            rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.85}] [expr {$y + 0.25}]
            via via2 [expr {$x + 0.6}] $y
        }
    }
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

# gate, terminal B and body of a placed switch up to their buses; the leaf
# gives bus_y
proc strap_to_buses {device x gate term_b body} {
    stub metal3 [dict get $device gate_x] [dict get $device gate_y] [bus_y $gate] 0.5 via2
    via via2 $x [dict get $device b_y]
    stub metal3 $x [dict get $device b_y] [bus_y $term_b] 0.5 via2
    stub metal1 [dict get $device body_x] [dict get $device body_y] [bus_y $body] 0.4 via1
}

# shared nets of both sides: one metal3 track each, from side N's bus to side
# P's; the leaf gives track_x and bus_y
proc draw_channel {nets} {
    set ::mirror 1
    foreach net $nets {
        set x [track_x $net]
        set y [bus_y $net]
        rect metal3 [expr {$x - 0.4}] [expr {-$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        via via2 $x $y
        via via2 $x [expr {-$y}]
    }
}

# Magic writes the RPM implant of a res_high_po only in the first GDS of a
# session that holds it, so the leaves are not written one by one: the core
# is written once, and make cuts each leaf's GDS from it.
proc write_cell {cell} {
    dict set ::leaf_ports $cell $::drawn_ports
    set ::drawn_ports {}
}

# ------------------------------------------------------------------------------
# Device rows between supply rails and a bus stack
# ------------------------------------------------------------------------------
# The ramp sources and the ZCD are each one row of devices with their tops at
# y = 0. The signal buses, one a net in metal2, are stacked above the row and
# AVDD and AVSS run as wide rails below it, so no supply crosses a signal.
# Terminals reach their bus or rail on metal3: the gate from the left of its
# device, terminal B from the centre and terminal A from a pad right of the
# guard ring. Bodies drop from the lower side of the ring on metal1. Each row
# helper takes the left edge x0 and returns the next one.

set stack [dict create]
set risers [dict create]

# buses from y0 upwards, entries {net width} (0.5 um by default); the rails
# below the lowest device, AVDD nearer the row
proc bus_stack {entries y0 depth} {
    set ::stack [dict create]
    set ::risers [dict create]
    dict set ::stack AVDD [list [expr {-$depth - 2.5}] 2.0]
    dict set ::stack AVSS [list [expr {-$depth - 5.5}] 2.0]
    set y $y0
    foreach entry $entries {
        lassign $entry net width
        if {$width eq ""} { set width 0.5 }
        dict set ::stack $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + 1.0}]
    }
    return $y
}

proc stack_y {net} { return [lindex [dict get $::stack $net] 0] }

proc supply {net} { return [expr {$net in {AVDD AVSS}}] }

# metal3 from (x, y) to the net's bus or rail; the supplies take a wider one
proc riser {net x y} {
    if {[supply $net]} {
        stub metal3 $x $y [stack_y $net] 1.0
        via via2 $x [stack_y $net] 0.8
    } else {
        stub metal3 $x $y [stack_y $net] 0.5 via2
    }
    dict lappend ::risers $net $x
}

proc body_drop {net x y} {
    stub metal1 $x $y [stack_y $net] 0.4 via1
}

# metal2 pad right of a device, from which terminal A leaves
proc exit_pad {net ax y} {
    set half [expr {[supply $net] ? 0.5 : 0.3}]
    rect metal2 [expr {$ax - $half}] [expr {$y - $half}] [expr {$ax + $half}] [expr {$y + $half}]
    via via2 $ax $y [expr {2 * $half - 0.2}]
    riser $net $ax $y
}

proc ring_half_y {model w} {
    return [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.915 : 0.87)}]
}

# the guard ring is contacted on its lower side, which mirrors with the row
proc lower_tap {} { return [expr {$::mirror > 0 ? "viagb" : "viagt"}] }

# gate straps above and below the fingers, joined on the left and lifted to
# metal3 above the ring; returns the x of the gate riser
proc gate_strap {net x y w ring_x last_gate} {
    set gate_x [expr {$x - $ring_x - 0.5}]
    set bar_low [expr {$w / 2.0 + 0.16}]
    set bar_high [expr {$w / 2.0 + 0.435}]
    foreach side {1 -1} {
        rect metal1 [expr {$gate_x - 0.15}] [expr {$y + $side * $bar_low}] \
                    $last_gate [expr {$y + $side * $bar_high}]
    }
    rect metal1 [expr {$gate_x - 0.15}] [expr {$y - $bar_high}] [expr {$gate_x + 0.15}] 1.0
    rect metal1 [expr {$gate_x - 0.25}] 0.5 [expr {$gate_x + 0.25}] 1.0
    via via1 $gate_x 0.75
    rect metal2 [expr {$gate_x - 0.25}] 0.5 [expr {$gate_x + 0.25}] 1.8
    via via2 $gate_x 1.55
    riser $net $gate_x 1.55
}

# transistor of w >= 2 um per finger. Fingers alternate between terminal A
# (even strips, strapped in metal2 at the lower end) and terminal B (odd
# strips, upper end), as in mos. The straps are at most 1.2 um tall, because
# a strap over the whole half of a wide device doubles the wiring capacitance
# of its net.
proc row_mos {x0 model name w l nf gate term_a term_b body} {
    if {$l <= 0.15} { set pitch 0.48 } else { set pitch [expr {$l + 0.29}] }
    set span [expr {$nf * $pitch / 2.0}]
    set ring_x [expr {$span + 0.655}]
    set ring_y [ring_half_y $model $w]
    set x [expr {$x0 + 0.75 + $ring_x}]
    set y [expr {-$ring_y}]
    place $model $name $x $y w $w l $l nf $nf [lower_tap] 100
    gate_strap $gate $x $y $w $ring_x [expr {$x + $span - $pitch / 2.0 + 0.16}]

    # source and drain straps
    set strap [expr {min($w / 2.0 - 0.4, 1.2)}]
    set low_a [expr {$y - $w / 2.0 + 0.15}]
    set high_a [expr {$low_a + $strap}]
    set high_b [expr {$y + $w / 2.0 - 0.15}]
    set low_b [expr {$high_b - $strap}]
    rect metal2 [expr {$x - $span - 0.2}] $low_a [expr {$x + $span + 0.2}] $high_a
    rect metal2 [expr {$x - $span - 0.2}] $low_b [expr {$x + $span + 0.2}] $high_b
    strip_vias $x $span $pitch $nf [expr {$low_a + 0.1}] [expr {$high_a - 0.1}] \
        [expr {$low_b + 0.1}] [expr {$high_b - 0.1}]

    set b_y [expr {($low_b + $high_b) / 2.0}]
    via via2 $x $b_y
    riser $term_b $x $b_y
    set a_y [expr {($low_a + $high_a) / 2.0}]
    set ax [expr {$x + $ring_x + 0.75}]
    rect metal2 [expr {$x + $span}] [expr {$a_y - 0.25}] $ax [expr {$a_y + 0.25}]
    exit_pad $term_a $ax $a_y
    body_drop $body [expr {$x + $ring_x - 0.45}] [expr {$y - $ring_y + 0.1}]
    return [expr {$ax + 0.85}]
}

# single finger under 2 um, too narrow for strapped strips: terminal A leaves
# below the device, terminal B straight up
proc row_small {x0 model name w gate term_a term_b body} {
    set ring_x 0.895
    set ring_y [ring_half_y $model $w]
    set x [expr {$x0 + 0.75 + $ring_x}]
    set y [expr {-$ring_y}]
    place $model $name $x $y w $w l 0.15 nf 1 [lower_tap] 100
    gate_strap $gate $x $y $w $ring_x [expr {$x + 0.16}]

    # one via on each strip
    foreach sx [list [expr {$x - 0.24}] [expr {$x + 0.24}]] {
        rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.23}] [expr {$sx + 0.13}] [expr {$y + 0.23}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - 0.13}] [expr {$sx + 0.13}] [expr {$y + 0.13}]
    }

    # terminal B up past the ring
    set bx [expr {$x + 0.24}]
    rect metal2 [expr {$bx - 0.13}] [expr {$y - 0.2}] [expr {$bx + 0.13}] 0.6
    rect metal2 [expr {$bx - 0.2}] 0.2 [expr {$bx + 0.2}] 0.6
    via via2 $bx 0.4
    riser $term_b $bx 0.4

    # terminal A down under the ring and out to its pad
    set sx [expr {$x - 0.24}]
    set low [expr {$y - $ring_y - 0.9}]
    set ax [expr {$x + $ring_x + 0.75}]
    rect metal2 [expr {$sx - 0.13}] [expr {$low - 0.2}] [expr {$sx + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$sx - 0.13}] [expr {$low - 0.2}] $ax [expr {$low + 0.2}]
    exit_pad $term_a $ax $low

    body_drop $body [expr {$x + $ring_x - 0.45}] [expr {$y - $ring_y + 0.1}]
    return [expr {$ax + 0.85}]
}

# high-resistance poly, one straight strip: terminal A at the top, B at the
# bottom, body on the guard ring
proc row_resistor {x0 name w l term_a term_b body} {
    set ring_x 0.825
    set ring_y [expr {$l / 2.0 + 2.73}]
    set x [expr {$x0 + 0.75 + $ring_x}]
    set y [expr {-$ring_y}]
    place sky130_fd_pr__res_high_po_0p35 $name $x $y w $w l $l [lower_tap] 100
    set end [expr {$l / 2.0 + 1.0}]

    # top terminal
    set top [expr {$y + $end}]
    rect metal1 [expr {$x - 0.13}] [expr {$top - 0.45}] [expr {$x + 0.13}] [expr {$top + 0.45}]
    rect via1 [expr {$x - 0.13}] [expr {$top - 0.33}] [expr {$x + 0.13}] [expr {$top - 0.07}]
    rect metal2 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] [expr {$top + 0.65}]
    via via2 $x [expr {$top + 0.45}]
    riser $term_a $x [expr {$top + 0.45}]

    # bottom terminal, out under the ring
    set bottom [expr {$y - $end}]
    set low [expr {$y - $ring_y - 0.9}]
    set ax [expr {$x + $ring_x + 0.75}]
    rect metal1 [expr {$x - 0.13}] [expr {$bottom - 0.45}] [expr {$x + 0.13}] [expr {$bottom + 0.45}]
    rect via1 [expr {$x - 0.13}] [expr {$bottom - 0.13}] [expr {$x + 0.13}] [expr {$bottom + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$low - 0.2}] [expr {$x + 0.13}] [expr {$bottom + 0.2}]
    rect metal2 [expr {$x - 0.13}] [expr {$low - 0.2}] $ax [expr {$low + 0.2}]
    exit_pad $term_b $ax $low

    body_drop $body [expr {$x + $ring_x - 0.45}] [expr {$y - $ring_y + 0.1}]
    return [expr {$ax + 0.85}]
}

# one device of a row: {model name w l nf gate A B body}
proc row_device {x0 device} {
    lassign $device model name w l nf gate term_a term_b body
    if {[string match *res_high_po* $model]} {
        return [row_resistor $x0 $name $w $l $term_a $term_b $body]
    }
    if {$w < 2.0} {
        return [row_small $x0 $model $name $w $gate $term_a $term_b $body]
    }
    return [row_mos $x0 $model $name $w $l $nf $gate $term_a $term_b $body]
}

# depth of the row below y = 0, with the pads under its lowest device
proc row_depth {devices} {
    set depth 0.0
    foreach device $devices {
        lassign $device model name w l
        if {[string match *res_high_po* $model]} {
            set half [expr {$l / 2.0 + 2.73}]
        } else {
            set half [ring_half_y $model $w]
        }
        set depth [expr {max($depth, 2 * $half + 1.4)}]
    }
    return $depth
}

# the rails run the whole width; a bus runs over its risers, and a port's
# bus on to the nearer edge, where it is labelled. A port with no riser is a
# pad at x_left.
proc draw_stack {ports x_left x_right} {
    dict for {net entry} $::stack {
        lassign $entry y width
        set y1 [expr {$y - $width / 2.0}]
        set y2 [expr {$y + $width / 2.0}]
        if {[supply $net]} {
            rect metal2 $x_left $y1 $x_right $y2
            port_label $net metal2 $x_left $y1 [expr {$x_left + 0.8}] $y2
            continue
        }
        if {![dict exists $::risers $net]} {
            rect metal2 $x_left $y1 [expr {$x_left + 1.0}] $y2
            port_label $net metal2 $x_left $y1 [expr {$x_left + 0.8}] $y2
            continue
        }
        set xs [dict get $::risers $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        if {$net ni $ports} {
            rect metal2 $x1 $y1 $x2 $y2
            net_label $net metal2 $x1 $y1 [expr {$x1 + 0.8}] $y2
        } elseif {$x1 - $x_left <= $x_right - $x2} {
            rect metal2 $x_left $y1 $x2 $y2
            port_label $net metal2 $x_left $y1 [expr {$x_left + 0.8}] $y2
        } else {
            rect metal2 $x1 $y1 $x_right $y2
            port_label $net metal2 [expr {$x_right - 0.8}] $y1 $x_right $y2
        }
    }
}

source $layout_dir/lysca_cls.tcl
source $layout_dir/lysca_sampler.tcl
source $layout_dir/lysca_opamp.tcl
source $layout_dir/lysca_ramp.tcl
source $layout_dir/lysca_zcd.tcl
source $layout_dir/lysca_mdac_top.tcl

# the RPM implant is also lost under an unexpanded cell
load lysca_mdac
select top cell
expand
gds write $out_dir/lysca_mdac.gds

quit -noprompt
