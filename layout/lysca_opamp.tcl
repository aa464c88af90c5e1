# ==============================================================================
# lysca_opamp.tcl : telescopic op-amp, CMFB, hold switches and bias
# ==============================================================================
# Rows of devices face each other across stacks of metal2 buses, and every
# terminal reaches its bus by one straight stub. Each row keeps to its own
# end of a stack, so stubs from the two sides never cross, except on nets
# whose stubs lie on the same x in both rows (the branch nodes of the op-amp).
# Nets that appear in more than one stack are joined by metal3 tracks on the
# left, OUTP and OUTN by tracks on the right. INP and INN stay on the stack
# between the pair and the NMOS cascodes and are labelled at the left edge, a
# row away from every output wire, and the outputs at the right edge.

load lysca_opamp -silent

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------

set branch_l    0.4
set unit_x0     12.0
set bus_gap     0.5
set track_gap   0.8
set supplies    {AVDD AVSS}
set ports       {AVDD AVSS INP INN OUTP OUTN VCM IBIAS VBP FINE FINEB CLSA CLSAB}
set right_nets  {OUTP OUTN}

# A branch unit is four fingers on two drain strips, so the drain has half
# the junction and none of it faces the guard ring. Positions 0 and 11 are
# dummies, and the five units of each side take this order, whose centroids
# lie 1.3 um apart, the least that five units a side allow in one row.
set pattern {P N N P P N N P P N}

# one pitch for every branch row, that of the longest channel, with room for
# the stubs either side
set unit_pitch [expr {4 * ($branch_l + 0.29) + 2 * (0.655 + 1.25)}]

proc unit_x {position} { return [expr {$::unit_x0 + $position * $::unit_pitch}] }

# a dash in a stack is an empty slot, which keeps the outputs apart; the two
# output tracks are far apart too, to keep the wiring on OUT small against
# the 0.55 pF load
proc bus_width {net} {
    if {$net in $::supplies} { return 1.6 }
    return [expr {$net eq "-" ? 1.0 : 0.5}]
}

proc track_width {net} { return [expr {$net in $::supplies ? 2.0 : 0.8}] }

# ------------------------------------------------------------------------------
# Stacks, bottom to top
# ------------------------------------------------------------------------------

set stacks [dict create \
    bottom {VCASP RS VBCM SR IBIAS CLSAB VCASN NDR VCM AVDD VBN AVSS} \
    s0     {VBN AVSS SR NDD RD RX TD} \
    s1     {AVSS VBN FINE TAIL} \
    s2     {AVSS INP - INN XP XN VCM} \
    s3     {AVSS VCASN CLSAB - OUTP - - OUTN - CLSA VCASP AVDD} \
    s4     {VCM YP YN VBCM} \
    s5     {AVDD AVSS FINEB CLSA CLSAB FINE - OUTP - - OUTN - LP LN - - CMC AVDD} \
    s6     {AVDD QY RY VBCM} \
    s7     {AVDD VBP VBN VCASN VCASP QY AVSS VBCM RL VCASN VBN AVSS} \
    top    {VCASP AVDD VBCM AVSS}]

# rows carry their mirror: +1 puts gates above and terminal A below
set sequence {
    {stack bottom} {row R0 -1} {stack s0} {row R1 1} {stack s1} {row R2 1}
    {stack s2} {row R3 1} {stack s3} {row R4 -1} {stack s4} {row R5 1}
    {stack s5} {row R6 -1} {stack s6} {row R7 1} {stack s7} {mims M1 -1}
    {gap 3.0} {mims M2 1} {stack top}
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Transistors: style model name w l nf gate A B, at x (empty: next in row).
# Capacitors in a transistor row: mim name w top bottom, at x. Capacitor rows:
# name w top bottom.

set nlvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# bias, CMFB reference and refresh, NMOS
set rows [dict create]
dict set rows R0 [list \
    [list mos    $nfet XNDC  5   0.25 2 VCM    VBN  NDR] \
    [list narrow $nfet XNDS0 1   0.15 1 AVDD   NDD  NDR] \
    [list narrow $nfet XNDS1 1   0.15 1 AVDD   NDD  NDR] \
    [list mos    $nfet XND   4   0.3  2 VBN    NDD  AVSS] \
    [list mos    $nfet XSK   4   0.3  4 VBN    AVSS SR] \
    [list mos    $nfet XSA   10  0.25 2 VCM    SR   AVDD] \
    [list narrow $nfet XSD0  0.6 0.35 1 VCASN  SR   VCASN] \
    [list narrow $nfet XSD1  0.6 0.35 1 VCASN  SR   VCASN] \
    [list narrow $nfet XSD2  0.6 0.35 1 VCASN  SR   VCASN] \
    [list narrow $nfet XSD3  0.6 0.35 1 VCASN  SR   VCASN] \
    [list mos    $nfet XQK   4   1    2 IBIAS  AVSS VCASP] \
    [list mos    $nfet XRT   8   0.3  1 VBN    RD   AVSS] \
    [list mos    $nfet XRTS  2   0.15 1 AVDD   RD   RS] \
    [list mos    $nfet XRI   10  0.25 1 VCM    RX   RS] \
    [list mos    $nfet XRC   12  0.4  1 VCASN  RX   VBCM]]

# tail and its enable under the pair, the enable's stub on a unit's own x
set tail_x [expr {[unit_x 5.5] - 3.0}]
dict set rows R1 [list \
    [list mos $nfet XT  8 0.3  40 VBN  TD AVSS $tail_x] \
    [list mos $nfet XTS 5 0.15 16 FINE TD TAIL [unit_x 9]]]

# branch rows: input pair, NMOS and PMOS cascodes, loads; a P position
# carries the branch of INP, which drives OUTN
proc branch_row {prefix model w l nets_p nets_n rail} {
    set devices [list [list dummy $model ${prefix}D0 $w $l 4 $rail $rail $rail [unit_x 0]]]
    set count [dict create P 0 N 0]
    foreach side $::pattern position {1 2 3 4 5 6 7 8 9 10} {
        if {$side eq "P"} { lassign $nets_p name gate a b } else { lassign $nets_n name gate a b }
        lappend devices [list mos $model $name[dict get $count $side] $w $l 4 $gate $a $b \
                             [unit_x $position]]
        dict incr count $side
    }
    lappend devices [list dummy $model ${prefix}D1 $w $l 4 $rail $rail $rail [unit_x 11]]
    return $devices
}

dict set rows R2 [branch_row XI $nfet 10 0.25 {XIP INP TAIL XP} {XIN INN TAIL XN} AVSS]
# the output holds also share one OUT strip between two fingers
dict set rows R3 [concat \
    [list [list mos $nlvt XHPN 4 0.15 2 CLSAB VCM OUTP [unit_x -2]] \
          [list mos $nlvt XHNN 4 0.15 2 CLSAB VCM OUTN [unit_x -1]]] \
    [branch_row XCN $nfet 12 0.4 {XCNP VCASN XP OUTN} {XCNN VCASN XN OUTP} AVSS]]
dict set rows R4 [concat \
    [list [list mos $plvt XHPP 8 0.35 2 CLSA VCM OUTP [unit_x -2]] \
          [list mos $plvt XHNP 8 0.35 2 CLSA VCM OUTN [unit_x -1]]] \
    [branch_row XCP $pfet 16 0.3 {XCPN VCASP YN OUTN} {XCPP VCASP YP OUTP} AVDD]]

# load enables over a unit of their own branch; the CMFB capacitors and the
# refresh switches of CMC beside the loads, so that CMC and the outputs stay
# short
set cmfb_x [expr {[unit_x 11] + 4.0}]
dict set rows R5 [list \
    [list mos    $pfet XLSN 5   0.15 16 FINEB YN   LN  [unit_x 5]] \
    [list mos    $pfet XLSP 5   0.15 16 FINEB YP   LP  [unit_x 7]] \
    [list narrow $nfet XRCN 1   0.15 1 CLSAB VBCM CMC $cmfb_x] \
    [list mos    $pfet XRCP 2   0.15 1 CLSA  VBCM CMC] \
    [list mim    XKBC 3.0 CMC  FINE] \
    [list mim    XCCP 7   OUTP CMC] \
    [list mim    XCCN 7   OUTN CMC]]

dict set rows R6 [branch_row XM $pfet 8 0.3 {XMN CMC AVDD LN} {XMP CMC AVDD LP} AVDD]

# bias and CMFB reference, PMOS
dict set rows R7 [list \
    [list mos    $pfet XNP  13.8 1   2 VBP   AVDD VBN] \
    [list mos    $pfet XSP  6   1    6 VBP   AVDD VCASN] \
    [list mos    $pfet XQ1  2.5 1    2 VCASP AVDD QY] \
    [list mos    $pfet XQ2  3.2 0.35 2 VCASP QY   VCASP] \
    [list mos    $pfet XRPC 16  0.3  1 VCASP RY   VBCM] \
    [list mos    $pfet XRLS 4   0.15 1 AVSS  RY   RL] \
    [list mos    $pfet XRM  8   0.3  1 VBCM  AVDD RL]]

dict set rows M1 {{XKT 31 VBN AVSS} {XKN 31 VCASN AVSS}}
dict set rows M2 {{XKP 31 VCASP AVDD} {XKB 31 VBCM AVSS}}

# ------------------------------------------------------------------------------
# Device geometry
# ------------------------------------------------------------------------------

proc finger_pitch {l} { return [expr {$l <= 0.15 ? 0.48 : $l + 0.29}] }

proc ring_x {device} {
    lassign $device style model name w l nf
    if {$style eq "mim"} { return [expr {[lindex $device 2] / 2.0 + 0.93}] }
    return [expr {$nf * [finger_pitch $l] / 2.0 + 0.655}]
}

proc ring_y {device} {
    lassign $device style model name w
    if {$style eq "mim"} { return [expr {[lindex $device 2] / 2.0 + 0.2}] }
    return [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.915 : 0.87)}]
}

# x extent left and right of the centre, with room for the stubs
proc extent {device} {
    set ring [ring_x $device]
    if {[lindex $device 0] eq "narrow"} {
        return [list [expr {$ring + 2.15}] [expr {$ring + 1.45}]]
    }
    if {[lindex $device 0] eq "mim"} {
        return [list [expr {$ring + 1.0}] [expr {$ring + 1.0}]]
    }
    return [list [expr {$ring + 1.25}] [expr {$ring + 1.25}]]
}

proc body_net {model} { return [expr {[string match *pfet* $model] ? "AVDD" : "AVSS"}] }

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------

set bus_y   [dict create]
set row_y   [dict create]
set row_mirror [dict create]
set above   [dict create]
set below   [dict create]
set y 0.0
foreach item $sequence {
    lassign $item kind name mirror
    switch $kind {
        stack {
            set index 0
            foreach net [dict get $stacks $name] {
                set width [bus_width $net]
                dict set bus_y $name,$index [expr {$y + $width / 2.0}]
                set y [expr {$y + $width + $bus_gap}]
                incr index
            }
        }
        row {
            set gate_side 0.0
            set a_side 0.0
            foreach device [dict get $rows $name] {
                set gate_side [expr {max($gate_side, [ring_y $device] + 2.4)}]
                set a_side [expr {max($a_side, [ring_y $device] + 0.6)}]
            }
            if {$mirror > 0} {
                lassign [list $a_side $gate_side] down up
            } else {
                lassign [list $gate_side $a_side] down up
            }
            dict set row_y $name [expr {$y + $down}]
            set y [expr {$y + $down + $up}]
        }
        mims {
            set half 0.0
            foreach cap [dict get $rows $name] {
                set half [expr {max($half, [lindex $cap 1] / 2.0 + 1.4)}]
            }
            dict set row_y $name [expr {$y + $half}]
            set y [expr {$y + 2 * $half}]
        }
        gap { set y [expr {$y + $name}] }
    }
    if {$kind in {row mims}} { dict set row_mirror $name $mirror }
}

# the stacks next to each row
set count [llength $sequence]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $sequence $i] kind name
    if {$kind ni {row mims}} { continue }
    foreach {key step} {below -1 above 1} {
        lassign [lindex $sequence [expr {$i + $step}]] next_kind next_name
        if {$next_kind eq "stack"} { dict set $key $name $next_name }
    }
}

# bus of a net in a stack: the end nearest the row that reaches it
proc bus_index {stack net from_below} {
    set nets [dict get $::stacks $stack]
    set index [expr {$from_below ? [lsearch -exact $nets $net] : [lsearch -exact -all $nets $net]}]
    set index [lindex $index end]
    if {$index < 0} { error "no $net in stack $stack" }
    return $index
}

# ------------------------------------------------------------------------------
# Devices and their stubs
# ------------------------------------------------------------------------------
# A stub is {layer x y net stack from_below}, in absolute um.

set stubs {}
set x_low 1e9
set x_high -1e9

proc add_stub {layer x y net stack from_below} {
    lappend ::stubs [list $layer $x $y $net $stack $from_below]
}

proc draw_row {row} {
    global rows row_y row_mirror above below x_low x_high
    set mirror [dict get $row_mirror $row]
    set ::mirror $mirror
    set y [expr {$mirror * [dict get $row_y $row]}]
    set gate_stack [expr {$mirror > 0 ? [dict get $above $row] : [dict get $below $row]}]
    set a_stack [expr {$mirror > 0 ? [dict get $below $row] : [dict get $above $row]}]
    set gate_up [expr {$mirror > 0}]
    set x_next 0.0

    foreach device [dict get $rows $row] {
        lassign $device style model name w l nf gate a b x
        if {$style eq "mim"} { lassign $device style name w top bottom x }
        lassign [extent $device] left right
        if {$x eq ""} { set x [expr {$x_next + $left}] }
        set x_next [expr {$x + $right}]
        set x_low [expr {min($x_low, $x - $left)}]
        set x_high [expr {max($x_high, $x + $right)}]

        if {$style eq "mim"} {
            set centre [dict get $row_y $row]
            set side [expr {$gate_up ? 1 : -1}]
            set ::mirror 1
            set c [mim $name $w $w $x $centre]
            set ::mirror $mirror
            add_stub metal4 [dict get $c top_x] [expr {$centre + $side * [dict get $c top_edge]}] \
                     $top $gate_stack $gate_up
            add_stub metal3 [dict get $c bottom_x] \
                     [expr {$centre + $side * [dict get $c bottom_edge]}] $bottom $gate_stack $gate_up
            continue
        }
        if {$style eq "narrow"} {
            set d [mos_narrow $model $name $w $l $x $y]
            set a_x [dict get $d a_x]
            set b_x [dict get $d b_x]
        } else {
            set d [mos $model $name $w $l $nf $x $y]
            set a_x $x
            set b_x $x
            via via2 $x [dict get $d b_y]
            via via2 $x [dict get $d a_y]
        }
        if {$style eq "dummy"} {
            rect metal3 [expr {$x - 0.25}] [dict get $d a_y] [expr {$x + 0.25}] [dict get $d b_y]
        } else {
            add_stub metal3 $a_x [expr {$mirror * [dict get $d a_y]}] $a $a_stack [expr {!$gate_up}]
        }
        add_stub metal3 $b_x [expr {$mirror * [dict get $d b_y]}] $b $gate_stack $gate_up
        add_stub metal3 [dict get $d gate_x] [expr {$mirror * [dict get $d gate_y]}] $gate \
                 $gate_stack $gate_up
        add_stub metal1 [dict get $d body_x] [expr {$mirror * [dict get $d body_y]}] \
                 [body_net $model] $gate_stack $gate_up
    }
    set ::mirror 1
}

# capacitors in a row, both plates reaching the stack on one side
proc draw_mims {row} {
    global rows row_y row_mirror above below x_low x_high
    set side [dict get $row_mirror $row]
    set y [dict get $row_y $row]
    set stack [expr {$side > 0 ? [dict get $above $row] : [dict get $below $row]}]
    set ::mirror 1
    set x_next 0.0
    foreach cap [dict get $rows $row] {
        lassign $cap name w top bottom
        set half [expr {$w / 2.0 + 0.93}]
        set x [expr {$x_next + $half + 1.0}]
        set x_next [expr {$x + $half + 1.0}]
        set x_low [expr {min($x_low, $x - $half - 1.0)}]
        set x_high [expr {max($x_high, $x_next)}]
        set c [mim $name $w $w $x $y]
        add_stub metal4 [dict get $c top_x] [expr {$y + $side * [dict get $c top_edge]}] \
                 $top $stack [expr {$side > 0}]
        add_stub metal3 [dict get $c bottom_x] [expr {$y + $side * [dict get $c bottom_edge]}] \
                 $bottom $stack [expr {$side > 0}]
    }
}

foreach item $sequence {
    lassign $item kind name
    if {$kind eq "row"} { draw_row $name }
    if {$kind eq "mims"} { draw_mims $name }
}

# ------------------------------------------------------------------------------
# Stubs
# ------------------------------------------------------------------------------

set bus_x [dict create]
set landings [dict create]
set stub_width [dict create metal1 0.4 metal3 0.5 metal4 1.0]
foreach stub $stubs {
    lassign $stub layer x y net stack from_below
    set index [bus_index $stack $net $from_below]
    set target [dict get $bus_y $stack,$index]
    set half [expr {[dict get $stub_width $layer] / 2.0}]
    rect $layer [expr {$x - $half}] $y [expr {$x + $half}] $target
    land $layer $x $target
    dict lappend bus_x $stack,$index $x
    if {$layer eq "metal4"} { dict lappend bus_x $stack,$index [expr {$x + 0.6}] }
    if {$layer ne "metal4"} { dict lappend landings $layer,$stack,$index $x }
}

# Stubs from the two rows of a stack may land on a shared bus a little apart;
# their pads are joined, so no notch is left between them.
dict for {key xs} $landings {
    lassign [split $key ,] layer stack index
    set y [dict get $bus_y $stack,$index]
    set xs [lsort -real $xs]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 > 0.0 && $x2 - $x1 < 1.2} {
            rect $layer [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# A net takes a track if it has buses in two stacks or is a port; INP and INN
# are labelled on their own buses.

set net_buses [dict create]
dict for {key xs} $bus_x {
    lassign [split $key ,] stack index
    dict lappend net_buses [lindex [dict get $stacks $stack] $index] $key
}

set track_x [dict create]
set left_x [expr {$x_low - 1.5}]
set right_x [expr {$x_high + 1.5}]
foreach net [lsort [dict keys $net_buses]] {
    if {$net in {INP INN}} { continue }
    if {[llength [dict get $net_buses $net]] < 2 && $net ni $ports} { continue }
    set width [track_width $net]
    if {$net in $right_nets} {
        dict set track_x $net [expr {$right_x + $width / 2.0}]
        set right_x [expr {$right_x + $width + 3.0}]
    } else {
        dict set track_x $net [expr {$left_x - $width / 2.0}]
        set left_x [expr {$left_x - $width - $track_gap}]
    }
}
set edge_x [expr {$left_x - 0.5}]

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

dict for {key xs} $bus_x {
    lassign [split $key ,] stack index
    set net [lindex [dict get $stacks $stack] $index]
    set y [dict get $bus_y $key]
    set half [expr {[bus_width $net] / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    if {[dict exists $track_x $net]} {
        set tx [dict get $track_x $net]
        set x1 [expr {min($x1, $tx - 0.4)}]
        set x2 [expr {max($x2, $tx + 0.4)}]
        set size [expr {min([track_width $net], [bus_width $net]) - 0.2}]
        via via2 $tx $y [expr {max(0.4, $size)}]
    }
    if {$net in {INP INN}} {
        set x1 $edge_x
        port_label $net metal2 $x1 [expr {$y - $half}] [expr {$x1 + 0.8}] [expr {$y + $half}]
    } elseif {![dict exists $track_x $net]} {
        net_label $net metal2 [expr {$x2 - 0.8}] [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

dict for {net x} $track_x {
    set ys {}
    foreach key [dict get $net_buses $net] { lappend ys [dict get $bus_y $key] }
    set half [expr {[track_width $net] / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    if {$net in $ports} {
        port_label $net metal3 [expr {$x - $half}] [expr {$y2 - 1.0}] [expr {$x + $half}] $y2
    } else {
        net_label $net metal3 [expr {$x - $half}] [expr {$y2 - 1.0}] [expr {$x + $half}] $y2
    }
}

write_cell lysca_opamp
