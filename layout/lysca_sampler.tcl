# ==============================================================================
# lysca_sampler.tcl : capacitor array, switches and decision gating
# ==============================================================================
# The sixteen units form a 4 x 4 common-centroid core inside a ring of
# dummies. Side P takes the squares where row + column is even, and unit k of
# side N is unit k of side P mirrored about the vertical centre line. The two
# C2 pairs take the four centre squares. Side P is drawn above the array and
# side N is the same code mirrored below it.

load lysca_sampler -silent
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# ------------------------------------------------------------------------------
# Floor plan (um, side P; side N mirrors it)
# ------------------------------------------------------------------------------

set column_pitch 16.4
set row_pitch    12.4
set vx_join      39.0
set plate_bus_y0 41.0
set plate_pitch  1.4
set row_y        55.0
set bus_y0       62.0
set bus_pitch    1.6
set device_x0    -64.0
set plate_gap    6.0

set channel {AVSS AVDD VCM VREFP VREFN PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B
             D0 D1 D2 D3 D4 D5}
set common  {AVSS AVDD VIN VCM VREFP VREFN OUT PHI1 PHI1B PHI1E PHI1EB PHI2
             PHI2B D0 D1 D2 D3 D4 D5 GU0 GU1 GU2 GU3 GU4 GU5 GD0 GD1 GD2 GD3
             GD4 GD5 DB0 DB1 DB2 DB3 DB4 DB5}

proc column_x {column} { return [expr {($column - 2.5) * $::column_pitch}] }
proc row_y_of {row} { return [expr {($row - 2.5) * $::row_pitch}] }
proc bus_y {net} {
    return [expr {$::bus_y0 + [lsearch $::common $net] * $::bus_pitch + 0.4}]
}
proc track_x {net} { return [expr {-69.0 - [lsearch $::channel $net] * 1.6}] }
proc plate_bus_y {k} { return [expr {$::plate_bus_y0 + $k * $::plate_pitch + 0.35}] }

# x span of the stubs that land on each bus of the side being drawn
proc reach {net x} {
    if {[dict exists $::bus_reach $net]} {
        lassign [dict get $::bus_reach $net] low high
        set x [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set x [list $x $x]
    }
    dict set ::bus_reach $net $x
}

# unit k of side P at {row column}; side N mirrors the column
set c1_squares {{1 1} {1 3} {2 4} {3 1} {4 2} {4 4}}
set c2_squares {{2 2} {3 3}}
proc square {side k} {
    set squares [concat $::c1_squares $::c2_squares]
    lassign [lindex $squares $k] row column
    if {$side eq "N"} { set column [expr {5 - $column}] }
    return [list $row $column]
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

set mirror 1
set dummy 0
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set x [column_x $column]
        set y [row_y_of $row]
        if {$row > 0 && $row < 5 && $column > 0 && $column < 5} { continue }
        place sky130_fd_pr__cap_mim_m3_1 XDUM$dummy $x $y w 10 l 10
        incr dummy

        # both plates to the AVSS ring, on the side away from the core
        set out [expr {$row == 0 ? -1 : 1}]
        set bridge [expr {$y + $out * 5.85}]
        rect metal4 [expr {$x - 2.0}] [expr {$y + $out * 4.0}] [expr {$x - 1.0}] $bridge
        rect metal4 [expr {$x + 5.43}] [expr {$y + $out * 4.0}] [expr {$x + 5.91}] $bridge
        set left [expr {$x - 2.0}]
        set right [expr {$x + 5.91}]
        if {$column == 0} { set left -48.93 }
        if {$column == 5} { set right 48.93 }
        rect metal4 $left [expr {$bridge - 0.5 * $out}] $right [expr {$bridge + 0.5 * $out}]
    }
}

# AVSS ring, joined to the AVSS track of the channel
rect metal4 -48.93 36.6 48.93 37.6
rect metal4 -48.93 -37.6 48.93 -36.6
rect metal4 -48.93 -37.6 -47.93 37.6
rect metal4 47.93 -37.6 48.93 37.6
rect metal4 [expr {[track_x AVSS] - 0.4}] -0.5 -47.93 0.5
via via3 [track_x AVSS] 0.0

foreach side {P N} {
    for {set k 0} {$k < 8} {incr k} {
        lassign [square $side $k] row column
        place sky130_fd_pr__cap_mim_m3_1 XC$side$k [column_x $column] [row_y_of $row] w 10 l 10
    }
}

# ------------------------------------------------------------------------------
# VX on metal5
# ------------------------------------------------------------------------------
# Each core column carries one strip of each side over its units, side P on
# the left half and side N on the right, so the strips of the two sides are
# mirror images. Side P's strips climb to a header above the array and side
# N's descend to one below it.
#
# Every strip runs the full height of the array, and the dummy column on the
# right carries a pair without vias. A strip that stopped inside an end unit,
# or a unit in column 4 with no strip beyond its plate contact, coupled up to
# 0.1 fF less to its own VX than an inner unit.

set header_x0  -64.5
set header_x1  [expr {[column_x 5] - 3.03 + 0.8}]
set strip_end  [expr {$vx_join - 3.0}]
foreach side {P N} {
    set sign [expr {$side eq "P" ? 1 : -1}]
    set offset [expr {$side eq "P" ? -3.03 : 1.57}]
    for {set column 1} {$column < 6} {incr column} {
        set x [expr {[column_x $column] + $offset}]
        rect metal5 [expr {$x - 0.8}] [expr {-$sign * $strip_end}] [expr {$x + 0.8}] \
                    [expr {$sign * ($vx_join + 0.8)}]
        if {$column == 5} { continue }
        for {set row 1} {$row < 5} {incr row} {
            set unit_side [expr {($row + $column) % 2 ? "N" : "P"}]
            if {$unit_side eq $side} { via via4 $x [row_y_of $row] 1.2 }
        }
    }
}

# ------------------------------------------------------------------------------
# Bottom plates to the channels between columns
# ------------------------------------------------------------------------------
# Side P leaves each unit to the right and climbs; side N leaves to the left
# and descends. The upper P unit of a column takes the track nearer its
# plates, the lower N unit the track nearer its own.

proc riser_x {side k} {
    lassign [square $side $k] row column
    set x [column_x $column]
    set upper [expr {$row >= 3}]
    if {$side eq "P"} {
        return [expr {$x + ($upper ? 6.57 : 7.42)}]
    }
    return [expr {$x - ($upper ? 8.14 : 7.30)}]
}

foreach side {P N} {
    for {set k 0} {$k < 8} {incr k} {
        lassign [square $side $k] row column
        set x [column_x $column]
        set y [row_y_of $row]
        set rx [riser_x $side $k]
        if {$side eq "P"} {
            rect metal3 [expr {$x + 5.5}] [expr {$y - 0.5}] [expr {$rx + 0.22}] [expr {$y + 0.5}]
        } else {
            rect metal3 [expr {$rx - 0.22}] [expr {$y - 0.5}] [expr {$x - 5.5}] [expr {$y + 0.5}]
        }
    }
}

# ------------------------------------------------------------------------------
# Gating cells
# ------------------------------------------------------------------------------
# Pins are taken from the kit's LEF: {pin x y stub_x}. The stub leaves on
# metal3 at stub_x; inputs on the left are moved out over the tap cell.

set cell_width [dict create inv_1 1.38 nand2_2 2.3 nor2_1 1.38]
set cell_pins [dict create \
    inv_1   {{A 0.485 1.195 -0.75} {Y 0.885 1.9 0.885}} \
    nand2_2 {{B 0.465 1.2 -0.75} {Y 0.68 2.0 0.68} {A 1.6 1.2 1.6}} \
    nor2_1  {{B 0.26 1.2 -0.75} {Y 0.26 2.0 0.26} {A 1.12 1.2 1.12}}]

# kit cell with a tap on its left, origin (x, bottom of the row)
proc gate_cell {type x y nets} {
    global cell_width cell_pins
    set base [expr {$::mirror > 0 ? $y : -$y - 2.72}]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [grid [expr {$x - 0.46}]] [grid $base]
    getcell sky130_fd_sc_hd__$type child 0 0 parent [grid $x] [grid $base]
    set width [dict get $cell_width $type]

    # rails out to stubs in the gaps, VGND on the left and VPWR on the right
    set save $::mirror
    set ::mirror 1
    rect metal1 [expr {$x - 2.06}] [expr {$base - 0.24}] $x [expr {$base + 0.24}]
    rect metal1 [expr {$x + $width}] [expr {$base + 2.48}] [expr {$x + $width + 0.8}] [expr {$base + 2.96}]
    set ::mirror $save
    set ground_y [expr {$::mirror > 0 ? $y : $y + 2.72}]
    set power_y  [expr {$::mirror > 0 ? $y + 2.72 : $y}]
    stub metal1 [expr {$x - 1.86}] $ground_y [bus_y AVSS] 0.4 via1
    stub metal1 [expr {$x + $width + 0.6}] $power_y [bus_y AVDD] 0.4 via1
    reach AVSS [expr {$x - 1.86}]
    reach AVDD [expr {$x + $width + 0.6}]

    foreach pin [dict get $cell_pins $type] {
        lassign $pin name px py sx
        set net [dict get $nets $name]
        set save $::mirror
        set ::mirror 1
        set ax [expr {$x + $px}]
        set sxa [expr {$x + $sx}]
        set ay [expr {$base + $py}]
        via mcon $ax $ay 0.23
        rect metal1 [expr {min($ax, $sxa) - 0.15}] [expr {$ay - 0.15}] \
                    [expr {max($ax, $sxa) + 0.15}] [expr {$ay + 0.15}]
        rect metal1 [expr {$sxa - 0.16}] [expr {$ay - 0.215}] [expr {$sxa + 0.16}] [expr {$ay + 0.215}]
        via via1 $sxa $ay 0.26
        via via2 $sxa $ay 0.4
        set ::mirror $save
        stub metal3 $sxa [expr {$::mirror * $ay}] [bus_y $net] 0.4 via2
        reach $net $sxa
    }
    return [expr {$x + $width + 3.4}]
}

# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------

proc device_slot {x half forbidden} {
    # centre clear of every riser of this side, which climbs under the row
    set centre [expr {$x + $half}]
    set moved 1
    while {$moved} {
        set moved 0
        foreach rx $forbidden {
            if {abs($centre - $rx) < 1.0} {
                set centre [expr {$rx + 1.05}]
                set moved 1
            }
        }
    }
    return $centre
}

proc draw_side {side} {
    global row_y vx_join device_x0 channel common
    set p [expr {$side eq "P"}]
    set ::mirror [expr {$p ? 1 : -1}]

    set forbidden {}
    for {set k 0} {$k < 8} {incr k} { lappend forbidden [riser_x $side $k] }
    set ::bus_reach [dict create]

    # model, name, w, nf, l, gate, terminal A, terminal B
    set n_lvt sky130_fd_pr__nfet_01v8_lvt
    set p_lvt sky130_fd_pr__pfet_01v8_lvt
    set devices [list \
        [list $n_lvt XV${side}N 4 10 0.15 PHI1E  VX VCM] \
        [list $p_lvt XV${side}P 4 16 0.35 PHI1EB VX VCM]]
    for {set k 0} {$k < 8} {incr k} {
        lappend devices [list $n_lvt XI${side}N$k 4 14 0.15 PHI1  BP$k VIN]
        lappend devices [list $p_lvt XI${side}P$k 4 7 0.35 PHI1B BP$k VIN]
        if {$k < 6} {
            lappend devices [list sky130_fd_pr__pfet_01v8 XR${side}P$k 4 10 0.15 GU$k BP$k VREFP]
            lappend devices [list sky130_fd_pr__nfet_01v8 XR${side}N$k 4 2 0.15 GD$k BP$k VREFN]
        } else {
            lappend devices [list $n_lvt XF${side}N$k 4 6 0.15 PHI2  BP$k OUT]
            lappend devices [list $p_lvt XF${side}P$k 4 6 0.35 PHI2B BP$k OUT]
        }
    }

    set x $device_x0
    set plate_x [dict create]
    set vx_x {}
    foreach device $devices {
        lassign $device model name w nf l gate term_a term_b
        if {$l <= 0.15} { set pitch 0.48 } else { set pitch [expr {$l + 0.29}] }
        set half [expr {$nf * $pitch / 2.0 + 0.655}]
        set forbid [expr {$term_a eq "VX" ? {} : $forbidden}]
        set cx [device_slot [expr {$x + 1.0}] $half $forbid]
        set d [mos $model $name $w $l $nf $cx $row_y]
        set x [expr {$cx + $half + 1.5}]
        set body [expr {[string match *pfet* $model] ? "AVDD" : "AVSS"}]

        # The plate switches stay clear of the VX switches, because the
        # first of them, unit 0's, coupled 0.2 fF more to VX than the rest.
        if {$name eq "XV${side}P"} { set x [expr {$x + $::plate_gap}] }

        strap_to_buses $d $cx $gate $term_b $body
        reach $gate [dict get $d gate_x]
        reach $term_b $cx
        reach $body [dict get $d body_x]
        via via2 $cx [dict get $d a_y]
        if {$term_a eq "VX"} {
            stub metal3 $cx [dict get $d a_y] $vx_join 0.5 via3
            lappend vx_x $cx
        } else {
            set k [string range $term_a 2 end]
            stub metal3 $cx [dict get $d a_y] [plate_bus_y $k] 0.5 via2
            dict lappend plate_x $k $cx
        }
    }

    # VX header from the top-plate switches over the strips, both sides as long
    rect metal5 $::header_x0 [expr {$vx_join - 0.8}] [expr {$::header_x1 + 4.6}] \
                [expr {$vx_join + 0.8}]

    # AVSS plate from the ring under the header and over the plate buses. The
    # header coupled up to 0.6 fF to the nearest bus (unit 0's) and a little
    # to each riser it crosses, so the plate shields both from VX.
    rect metal4 -47.2 37.6 48.93 52.2
    foreach vx $vx_x {
        rect metal4 [expr {$vx - 0.7}] [expr {$vx_join - 0.7}] [expr {$vx + 0.7}] [expr {$vx_join + 0.7}]
        via via4 $vx $vx_join 1.2
    }
    port_label VX$side metal5 $::header_x0 [expr {$vx_join - 0.8}] [expr {$::header_x0 + 1.6}] \
                              [expr {$vx_join + 0.8}]

    # plate buses, each from its riser to its switches
    for {set k 0} {$k < 8} {incr k} {
        set rx [riser_x $side $k]
        lassign [square $side $k] row column
        set y [expr {$::mirror * [row_y_of $row]}]
        set by [plate_bus_y $k]
        stub metal3 $rx $y $by 0.44 via2
        set xs [concat [dict get $plate_x $k] $rx]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$by - 0.35}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$by + 0.35}]
        net_label B$side$k metal2 [expr {$rx - 0.3}] [expr {$by - 0.3}] [expr {$rx + 0.3}] [expr {$by + 0.3}]
    }

    # decision gating: side N inverts the decision first
    set gx [expr {$x + 2.0}]
    set cell_y [expr {$row_y - 1.36}]
    for {set k 0} {$k < 6} {incr k} {
        if {$p} {
            set d D$k
        } else {
            set gx [gate_cell inv_1 $gx $cell_y [dict create A D$k Y DB$k]]
            set d DB$k
        }
        set gx [gate_cell nand2_2 $gx $cell_y [dict create A PHI2 B $d Y GU$k]]
        set gx [gate_cell nor2_1 $gx $cell_y [dict create A PHI2B B $d Y GD$k]]
    }

    # Buses; shared nets start at their channel track, ports at the left edge.
    # Each bus stops at its last stub, because a phase bus run on to the end
    # of the row loaded PHI1E with 0.1 pF of wire.
    foreach net $common {
        if {[string match DB* $net] && $p} { continue }
        if {![dict exists $::bus_reach $net]} { error "no stub lands on bus $net of side $side" }
        lassign [dict get $::bus_reach $net] low high
        set y [bus_y $net]
        if {[lsearch $channel $net] >= 0} {
            set x0 [expr {[track_x $net] - 0.4}]
        } elseif {$net in {VIN OUT}} {
            set x0 [expr {$device_x0 - 1.0}]
        } else {
            set x0 [expr {$low - 0.5}]
        }
        rect metal2 $x0 [expr {$y - 0.4}] [expr {$high + 0.5}] [expr {$y + 0.4}]
        set name $net
        if {$net in {VIN OUT}} { set name $net$side }
        if {[string match G* $net] || [string match DB* $net]} {
            net_label [string index $net 0][string index $net 1]$side[string range $net 2 end] \
                metal2 $x0 [expr {$y - 0.4}] [expr {$x0 + 0.8}] [expr {$y + 0.4}]
        } elseif {$p || $name ne $net} {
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

write_cell lysca_sampler
