# ==============================================================================
# lysca_cls.tcl : level-shifting capacitors and their switches
# ==============================================================================
# One row of twelve units in the order P N N P P N N P P N N P, so both sides
# share one centroid. Side P is drawn above the row and side N is the same
# code mirrored below it. The nets that both sides use run down a channel of
# metal3 tracks on the left.

load lysca_cls -silent

# ------------------------------------------------------------------------------
# Floor plan (um, side P; side N mirrors it)
# ------------------------------------------------------------------------------

set cap_pitch   13.0
set cap_x0      18.93
set out_bus     {7.0 8.5}
set plate_bus   {9.5 11.0}
set row_y       15.5
set bus_y0      22.0
set bus_pitch   1.6
set track_pitch 1.6

set channel {AVSS AVDD VCM COARSE COARSEB CLSA CLSAB}
set buses   {AVSS AVDD VCM AMP COARSE COARSEB CLSA CLSAB PRESET}

proc bus_y {net} {
    set index [lsearch $::buses $net]
    return [expr {$::bus_y0 + $index * $::bus_pitch + 0.4}]
}

proc track_x {net} {
    return [expr {0.8 + [lsearch $::channel $net] * $::track_pitch}]
}

# slot widths fit the wider device of the two sides
set slot_half {2.575 2.575 3.215 3.215 2.575}
set slot_x {}
set x 13.0
foreach half $slot_half {
    lappend slot_x [expr {$x + $half}]
    set x [expr {$x + 2 * $half + 2.5}]
}
set row_end $x

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

set order {P N N P P N N P P N N P}
set count [dict create P 0 N 0]
set units [dict create P {} N {}]
set mirror 1
foreach side $order position {0 1 2 3 4 5 6 7 8 9 10 11} {
    set ux [expr {$cap_x0 + $position * $cap_pitch}]
    place sky130_fd_pr__cap_mim_m3_1 XC$side[dict get $count $side] $ux 0 w 10 l 10
    dict incr count $side
    dict lappend units $side $ux
}

# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------
# Devices per slot: model, name, nf, l, gate, terminal A, terminal B, body.
# Terminal A faces the units.

proc draw_side {side} {
    global slot_x units out_bus plate_bus row_y buses channel row_end
    set p [expr {$side eq "P"}]
    set ::mirror [expr {$p ? 1 : -1}]
    set preset [expr {$p ? "PRESET" : "PRESETB"}]

    # switches: the preset pulls OUTP to AVSS and OUTN to AVDD
    if {$p} {
        set first [list sky130_fd_pr__nfet_01v8 XPP 4 0.15 PRESET OUT AVSS AVSS]
    } else {
        set first [list sky130_fd_pr__pfet_01v8 XPN 8 0.15 PRESET OUT AVDD AVDD]
    }
    set devices [list $first \
        [list sky130_fd_pr__nfet_01v8_lvt XH${side}N 8 0.15 COARSE  X VCM AVSS] \
        [list sky130_fd_pr__pfet_01v8_lvt XH${side}P 8 0.35 COARSEB X VCM AVDD] \
        [list sky130_fd_pr__pfet_01v8_lvt XA${side}P 8 0.35 CLSAB   X AMP AVDD] \
        [list sky130_fd_pr__nfet_01v8_lvt XA${side}N 8 0.15 CLSA    X AMP AVSS]]

    set plate_x {}
    set out_x {}
    foreach device $devices x $slot_x {
        lassign $device model name nf l gate term_a term_b body
        set d [mos $model $name 5 $l $nf $x $row_y]

        # gate and terminal B up to their buses
        strap_to_buses $d $x $gate $term_b $body

        # terminal A down to the plate bus, or through metal4 to OUT
        via via2 $x [dict get $d a_y]
        if {$term_a eq "X"} {
            stub metal3 $x [dict get $d a_y] [lindex $plate_bus 0]
            lappend plate_x $x
        } else {
            set drop [expr {$row_y - 1.9}]
            rect metal3 [expr {$x - 0.25}] $drop [expr {$x + 0.25}] [dict get $d a_y]
            via via3 $x $drop
            stub metal4 $x $drop [lindex $out_bus 0]
            lappend out_x $x
        }
    }

    # unit stubs: top plates to OUT in metal4, bottom plates to X in metal3
    foreach ux [dict get $units $side] {
        rect metal4 [expr {$ux - 3.5}] 4.0 [expr {$ux - 1.5}] [lindex $out_bus 1]
        rect metal3 [expr {$ux + 2.0}] 5.0 [expr {$ux + 4.0}] [lindex $plate_bus 1]
        lappend out_x [expr {$ux - 2.5}]
        lappend plate_x [expr {$ux + 3.0}]
    }
    set out_x [lsort -real $out_x]
    set plate_x [lsort -real $plate_x]
    rect metal4 [expr {[lindex $out_x 0] - 1.0}] [lindex $out_bus 0] \
                [expr {[lindex $out_x end] + 1.0}] [lindex $out_bus 1]
    rect metal3 [expr {[lindex $plate_x 0] - 1.0}] [lindex $plate_bus 0] \
                [expr {[lindex $plate_x end] + 1.0}] [lindex $plate_bus 1]
    port_label OUT$side metal4 [expr {[lindex $out_x 0] - 1.0}] [lindex $out_bus 0] \
                               [expr {[lindex $out_x 0]}] [lindex $out_bus 1]
    net_label X$side metal3 [expr {[lindex $plate_x 0] - 1.0}] [lindex $plate_bus 0] \
                            [lindex $plate_x 0] [lindex $plate_bus 1]

    # buses above the switches; shared nets start at their channel track
    foreach net $buses {
        set y [bus_y $net]
        if {[lsearch $channel $net] >= 0} {
            set x0 [expr {[track_x $net] - 0.4}]
        } else {
            set x0 [expr {[lindex $slot_x 0] - 4.0}]
        }
        rect metal2 $x0 [expr {$y - 0.4}] [expr {$row_end + 0.5}] [expr {$y + 0.4}]
        set name $net
        if {$net eq "AMP"} { set name AMP$side }
        if {$net eq "PRESET"} { set name $preset }
        if {$p || $name ne $net} {
            port_label $name metal2 $x0 [expr {$y - 0.4}] [expr {$x0 + 0.8}] [expr {$y + 0.4}]
        }
    }
}

draw_side P
draw_side N

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

draw_channel $channel

write_cell lysca_cls
