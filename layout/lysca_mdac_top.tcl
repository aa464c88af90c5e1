# ==============================================================================
# lysca_mdac_top.tcl : MDAC core, the six leaves placed and strapped
# ==============================================================================
# Columns from left to right: the CLS, channel A, the op-amp, the VX taps,
# the ZCD between the two ramp sources, channel S and the sampler. The CLS and
# the op-amp are mirrored left to right, so that the op-amp's outputs meet the
# CLS across channel A, and the ZCD is drawn upside down, so that its inputs
# lie in the order of the op-amp's. The ramp sources sit by the sampler's OUT
# ports, and STOP runs from the ZCD to both of them in channel S.
#
# Every strap is straight. A port leaves its leaf level to a metal3 track of
# its channel (on metal4 where it crosses the leaf), and the tracks of a net
# meet on a metal4 header above or below the core, where the ports of
# lysca_mdac are labelled at the left edge. The op-amp's ports lie on metal3
# tracks of its own, which run straight on to the headers. Port positions,
# layers and nets come from the leaves' labels and the schematics.

set spice_dir [file join [file dirname $layout_dir] spice]

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

proc spice_cards {cell} {
    set file [open [file join $::spice_dir $cell.spice]]
    set cards {}
    foreach line [split [read $file] \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[string index $line 0] eq "+"} {
            lset cards end [concat [lindex $cards end] [lrange $words 1 end]]
        } else {
            lappend cards $words
        }
    }
    close $file
    return $cards
}

proc subckt_ports {cell} {
    foreach card [spice_cards $cell] {
        if {[string tolower [lindex $card 0]] eq ".subckt" && [lindex $card 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $card 2 end] *=*]
        }
    }
    error "spice/$cell.spice has no subcircuit $cell"
}

# instance name -> {cell nets}
proc subckt_instances {cell} {
    set inside 0
    set instances [dict create]
    foreach card [spice_cards $cell] {
        set key [string tolower [lindex $card 0]]
        if {$key eq ".subckt"} {
            set inside [expr {[lindex $card 1] eq $cell}]
        } elseif {$key eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $key]} {
            set words [lsearch -all -inline -not $card *=*]
            dict set instances [lindex $words 0] [list [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    return $instances
}

# words of the cards inside a subcircuit, which tell the ports that some
# device uses
proc subckt_used {cell} {
    set inside 0
    set used {}
    foreach card [spice_cards $cell] {
        set key [string tolower [lindex $card 0]]
        if {$key eq ".subckt"} {
            set inside [expr {[lindex $card 1] eq $cell}]
        } elseif {$key eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend used {*}[lrange $card 1 end]
        }
    }
    return [lsort -unique $used]
}

set core_ports [subckt_ports lysca_mdac]
set instances  [subckt_instances lysca_mdac]

# A port that no device of its leaf uses (RAMPB and VBP of lysca_ramp_p,
# IBIAS of lysca_ramp_n) gets no strap, which would only load its net.
set port_net [dict create]
dict for {inst entry} $instances {
    lassign $entry cell nets
    set ports [subckt_ports $cell]
    if {[llength $ports] != [llength $nets]} {
        error "$inst has [llength $nets] nets for the [llength $ports] ports of $cell"
    }
    set used [subckt_used $cell]
    foreach port $ports net $nets {
        if {$port in $used} { dict set port_net $inst $port $net }
    }
}

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------

set row_gap       4.0
set channel_edge  4.0
set track_gap     0.8
set header_gap    0.8
set vx_clearance  6.0
set vx_tap_end    2.4
set supplies      {AVDD AVSS}
set bottom_nets   {IBIAS OUTN VINN PRESETB RAMPB}
set vx_nets       {VXP VXN}
set amp_nets      {AMPP AMPN}

# channel of each leaf whose ports leave level; the op-amp's leave upright
set channel_of [dict create XC A XRP S XRN S XZ S XS S]

# leaves whose every port leaves on metal4, so that their straps cross none
# of the sampler's metal2 straps in channel S
set lifted {XZ XRP XRN}

proc wire_width {net} { return [expr {$net in $::supplies ? 2.0 : 0.8}] }

# OUT and STOP keep wider gaps to their neighbours, because all wiring on OUT
# loads the residue, and STOP's sets the ZCD delay. The bias lines keep the
# widest on both sides: a decision line 0.8 um from VBP kicked it by 0.2 V.
set bias_nets {IBIAS VBP}

proc wire_gap {net} {
    if {$net in {OUTP OUTN}} { return 3.0 }
    if {$net in $::bias_nets} { return 12.0 }
    return [expr {$net eq "STOP" ? 2.0 : 0.0}]
}

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

# contacts hold one, two, three or four cuts a side; sizes between leave the
# cuts too little metal on the outer edges
proc via_size {width} {
    return [expr {min(1.6, 0.4 + 0.4 * floor(($width - 0.4) / 0.4 + 1e-6))}]
}

# ------------------------------------------------------------------------------
# Leaves and their ports
# ------------------------------------------------------------------------------

set leaf_box [dict create]
dict for {inst entry} $instances {
    set cell [lindex $entry 0]
    if {![dict exists $leaf_ports $cell]} { error "leaf $cell is not drawn" }
    load $cell
    select top cell
    dict set leaf_box $cell [lmap value [box values] {expr {$value / 200.0}}]
}
select clear
load lysca_mdac -silent
set mirror 1

set placed [dict create]

# leaf mirrored by fx and fy, its left edge at x = left, y shifted by ty
proc place_leaf {inst fx fy left ty} {
    set cell [lindex [dict get $::instances $inst] 0]
    lassign [dict get $::leaf_box $cell] x1 y1 x2 y2
    set left [snap $left]
    set ty [snap $ty]
    set tx [expr {$left - min($fx * $x1, $fx * $x2)}]
    set bottom [expr {min($fy * $y1, $fy * $y2) + $ty}]
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $inst
    select cell $inst
    if {$fx < 0} { sideways }
    if {$fy < 0} { upsidedown }
    move to [grid $left] [grid $bottom]
    select clear
    dict set ::placed $inst [list $cell $fx $fy $tx $ty]
}

proc leaf_label {cell port} {
    foreach entry [dict get $::leaf_ports $cell] {
        lassign $entry name layer x1 y1 x2 y2
        if {$name eq $port} {
            return [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    error "$cell has no label for its port $port"
}

# a box in a leaf's own frame, in the core's
proc map_box {cell fx fy tx ty x1 y1 x2 y2} {
    set xa [expr {$fx * $x1 + $tx}]
    set xb [expr {$fx * $x2 + $tx}]
    set ya [expr {$fy * $y1 + $ty}]
    set yb [expr {$fy * $y2 + $ty}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                 [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc inst_box {inst} {
    lassign [dict get $::placed $inst] cell fx fy tx ty
    return [map_box $cell $fx $fy $tx $ty {*}[dict get $::leaf_box $cell]]
}

proc port_box {inst port} {
    lassign [dict get $::placed $inst] cell fx fy tx ty
    set label [leaf_label $cell $port]
    return [concat [lindex $label 0] [map_box $cell $fx $fy $tx $ty {*}[lrange $label 1 end]]]
}

# y of the label of a leaf's port on a net, in the leaf's own frame
proc label_y {inst net} {
    set cell [lindex [dict get $::instances $inst] 0]
    lassign [leaf_label $cell [port_of_net $inst $net]] layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc port_of_net {inst net} {
    dict for {port name} [dict get $::port_net $inst] {
        if {$name eq $net} { return $port }
    }
    error "$inst has no port on $net"
}

proc leaf_width {inst} {
    lassign [dict get $::leaf_box [lindex [dict get $::instances $inst] 0]] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc leaf_y_span {inst} {
    lassign [dict get $::leaf_box [lindex [dict get $::instances $inst] 0]] x1 y1 x2 y2
    return [list $y1 $y2]
}

proc centre {a b} { return [expr {($a + $b) / 2.0}] }

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
# A channel holds one track for each net that a port of its leaves reaches
# level; the VX and AMP straps pass it by.

# channel of a leaf, empty for one whose ports leave upright
proc leaf_channel {inst} {
    if {[dict exists $::channel_of $inst]} { return [dict get $::channel_of $inst] }
    return ""
}

# STOP takes the track nearest the leaves, because all of its ports face it
# and its wiring sets the delay to the dumps
proc channel_nets {channel} {
    set nets {}
    dict for {inst ports} $::port_net {
        dict for {port net} $ports {
            if {[leaf_channel $inst] ne $channel} { continue }
            if {$net in $::vx_nets || $net in $::amp_nets || $net in $nets} { continue }
            lappend nets $net
        }
    }
    if {"STOP" in $nets} {
        set nets [concat STOP [lsearch -all -inline -not -exact $nets STOP]]
    }
    return $nets
}

# track centres from x0 rightwards; returns the channel's right edge
proc lay_tracks {channel x0} {
    set x [expr {$x0 + $::channel_edge}]
    foreach net [channel_nets $channel] {
        set width [wire_width $net]
        set x [expr {$x + [wire_gap $net]}]
        dict set ::track_x $channel $net [snap [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $::track_gap + [wire_gap $net]}]
    }
    return [expr {$x - $::track_gap + $::channel_edge}]
}

set track_x [dict create]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# op-amp mirrored left to right, its inputs either side of y = 0
set opamp_ty [expr {-[centre [label_y XO VXP] [label_y XO VXN]]}]

# CLS mirrored, its AMPP on the op-amp's output OUTP
set cls_ty [expr {[label_y XO AMPP] + $opamp_ty - [label_y XC AMPP]}]
set column_right 0.0
place_leaf XC -1 1 [expr {$column_right - [leaf_width XC]}] $cls_ty

set opamp_left [lay_tracks A $column_right]
place_leaf XO -1 1 $opamp_left $opamp_ty
set opamp_right [lindex [inst_box XO] 2]

# VX taps, then the ZCD upside down with its inputs either side of y = 0
set vx_x [snap [expr {$opamp_right + 4.0}]]
set zcd_left [expr {$vx_x + 4.4}]
set zcd_ty [centre [label_y XZ VXP] [label_y XZ VXN]]
place_leaf XZ 1 -1 $zcd_left $zcd_ty

# the VX lines pass above and below the ZCD, and the ramp sources stand
# beyond them, by the sampler's OUT ports
set vx_y [snap [expr {max([lindex [inst_box XZ] 3], -[lindex [inst_box XZ] 1]) + $vx_clearance}]]
lassign [leaf_y_span XRP] y1 y2
place_leaf XRP 1 1 $zcd_left [expr {$vx_y + 0.8 + $row_gap - $y1}]
lassign [leaf_y_span XRN] y1 y2
place_leaf XRN 1 1 $zcd_left [expr {-$vx_y - 0.8 - $row_gap - $y2}]

set column_right [tcl::mathfunc::max {*}[lmap inst {XZ XRP XRN} {lindex [inst_box $inst] 2}]]
set sampler_left [lay_tracks S $column_right]
place_leaf XS 1 1 $sampler_left 0.0

set core_bottom 1e9
set core_top -1e9
foreach inst [dict keys $placed] {
    lassign [inst_box $inst] x1 y1 x2 y2
    set core_bottom [expr {min($core_bottom, $y1)}]
    set core_top [expr {max($core_top, $y2)}]
}

# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------
# One metal4 line for each port of lysca_mdac and each inner net that leaves
# its leaves in more than one place. OUTP and OUTN take the outermost lines,
# which are the core's edges, so that they need not run on to the left edge.

set places [dict create]
dict for {inst ports} $port_net {
    dict for {port net} $ports {
        if {$net in $vx_nets || $net in $amp_nets} { continue }
        set place [leaf_channel $inst]
        if {$place eq ""} { set place $inst,$port }
        if {![dict exists $places $net] || $place ni [dict get $places $net]} {
            dict lappend places $net $place
        }
    }
}

set header_nets {}
foreach net [concat $core_ports [dict keys $places]] {
    if {$net in $header_nets || $net in {OUTP OUTN}} { continue }
    if {$net in $core_ports || [llength [dict get $places $net]] > 1} { lappend header_nets $net }
}
lappend header_nets OUTP OUTN

set header_y [dict create]
set top_y [expr {$core_top + $row_gap}]
set bottom_y [expr {$core_bottom - $row_gap}]
foreach net $header_nets {
    set width [wire_width $net]
    set gap [wire_gap $net]
    set after [expr {$net in $bias_nets ? $gap : 0.0}]
    if {$net in $bottom_nets} {
        set bottom_y [expr {$bottom_y - $gap}]
        dict set header_y $net [snap [expr {$bottom_y - $width / 2.0}]]
        set bottom_y [expr {$bottom_y - $width - $header_gap - $after}]
    } else {
        set top_y [expr {$top_y + $gap}]
        dict set header_y $net [snap [expr {$top_y + $width / 2.0}]]
        set top_y [expr {$top_y + $width + $header_gap + $after}]
    }
}

# x reached on each header, and the y span of each channel track
set header_reach [dict create]
set track_span [dict create]

proc reach_header {net x1 x2} {
    if {[dict exists $::header_reach $net]} {
        lassign [dict get $::header_reach $net] low high
        set x1 [expr {min($x1, $low)}]
        set x2 [expr {max($x2, $high)}]
    }
    dict set ::header_reach $net [list $x1 $x2]
}

proc extend_track {channel net y} {
    set key $channel,$net
    if {[dict exists $::track_span $key]} {
        lassign [dict get $::track_span $key] low high
        dict set ::track_span $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set ::track_span $key [list $y $y]
    }
}

# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------

# a port from x1 to x2 at y up to metal4 on side `out`; returns the x where
# the metal4 starts. A metal2 port steps out past its end first, because a
# leaf's metal3 may pass right by the end of a bus, and there takes via2 and
# via3 side by side.
proc lift {layer x1 x2 y width out} {
    set size [via_size $width]
    set x [centre $x1 $x2]
    if {$layer eq "metal4"} { return $x }
    if {$layer eq "metal3"} {
        via via3 $x $y $size
        return $x
    }
    set end [expr {$out > 0 ? $x2 : $x1}]
    set at2 [expr {$end + $out * ($size / 2.0 + 0.3)}]
    set at3 [expr {$at2 + $out * ($size + 0.3)}]
    rect metal2 [expr {min($x, $at2)}] [expr {$y - $width / 2.0}] [expr {max($x, $at2)}] \
                [expr {$y + $width / 2.0}]
    via via2 $at2 $y $size
    rect metal3 [expr {min($at2, $at3) - $size / 2.0}] [expr {$y - $size / 2.0}] \
                [expr {max($at2, $at3) + $size / 2.0}] [expr {$y + $size / 2.0}]
    via via3 $at3 $y $size
    return $at3
}

# level strap from a port to its channel track
proc strap_port {inst port net} {
    lassign [port_box $inst $port] layer x1 y1 x2 y2
    set channel [leaf_channel $inst]
    set tx [dict get $::track_x $channel $net]
    set x [centre $x1 $x2]
    set y [centre $y1 $y2]
    set width [expr {$y2 - $y1}]
    lassign [inst_box $inst] bx1 by1 bx2 by2
    set leaf_x [centre $bx1 $bx2]
    set out [expr {$x > $leaf_x ? 1 : -1}]
    set toward [expr {$tx > $leaf_x ? 1 : -1}]

    # across the leaf, or from a lifted leaf, on metal4
    if {$layer eq "metal3" || $out != $toward || $inst in $::lifted} {
        set x [lift $layer $x1 $x2 $y $width $out]
        set layer metal4
    }
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x, $tx)}] [expr {$y - $half}] [expr {max($x, $tx)}] [expr {$y + $half}]
    set size [via_size [expr {min($width, [wire_width $net])}]]
    via [expr {$layer eq "metal2" ? "via2" : "via3"}] $tx $y $size
    extend_track $channel $net [expr {$y - $half}]
    extend_track $channel $net [expr {$y + $half}]
}

# an op-amp port runs straight on along its own metal3 track to its header
proc rise_port {inst port net} {
    lassign [port_box $inst $port] layer x1 y1 x2 y2
    if {$layer ne "metal3"} { error "$inst $port is on $layer, not on a metal3 track" }
    set y [dict get $::header_y $net]
    set half [expr {[wire_width $net] / 2.0}]
    rect metal3 $x1 [expr {min($y1, $y - $half)}] $x2 [expr {max($y2, $y + $half)}]
    via via3 [centre $x1 $x2] $y [via_size [expr {min($x2 - $x1, 2 * $half)}]]
    reach_header $net [expr {$x1 - 0.5}] [expr {$x2 + 0.5}]
}

dict for {inst ports} $port_net {
    dict for {port net} $ports {
        if {$net in $vx_nets || $net in $amp_nets} { continue }
        if {[leaf_channel $inst] ne ""} {
            strap_port $inst $port $net
        } else {
            rise_port $inst $port $net
        }
    }
}

# ------------------------------------------------------------------------------
# AMP: CLS to the op-amp's output tracks
# ------------------------------------------------------------------------------
# Level on metal2 out of the CLS, then on metal4 over channel A to the track,
# which is drawn on to the strap where it falls short.

foreach net $amp_nets {
    lassign [port_box XC [port_of_net XC $net]] layer x1 y1 x2 y2
    lassign [port_box XO [port_of_net XO $net]] track_layer tx1 ty1 tx2 ty2
    set y [centre $y1 $y2]
    set width [expr {$y2 - $y1}]
    set half [expr {$width / 2.0}]
    set step [expr {[lindex [inst_box XC] 2] + 1.0}]
    rect metal2 [centre $x1 $x2] [expr {$y - $half}] $step [expr {$y + $half}]
    set x3 [lift metal2 $step $step $y $width 1]
    set tx [centre $tx1 $tx2]
    rect metal4 $x3 [expr {$y - $half}] $tx [expr {$y + $half}]
    via via3 $tx $y [via_size [expr {min($width, $tx2 - $tx1)}]]
    rect metal3 $tx1 [expr {min($ty1, $y - $half - 0.2)}] $tx2 [expr {max($ty2, $y + $half + 0.2)}]
    net_label $net metal4 $x3 [expr {$y - $half}] [expr {$x3 + 1.0}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# VX
# ------------------------------------------------------------------------------
# Each VX line leaves the sampler's metal5 header, steps out to vx_y, runs over
# channel S and past the ZCD to the tap column and down to vx_tap_end, where
# metal4 taps reach the op-amp on the left and the ZCD on the right. VXN is
# VXP mirrored about y = 0, wire for wire.

foreach net $vx_nets sign {1 -1} {
    lassign [port_box XS [port_of_net XS $net]] layer x1 y1 x2 y2
    set line_y [expr {$sign * $vx_y}]
    rect metal5 [expr {$x1 - 1.6}] [centre $y1 $y2] [expr {$x1 + 1.6}] [expr {$line_y + $sign * 0.8}]
    rect metal5 [expr {$vx_x - 0.8}] [expr {$line_y - 0.8}] $x1 [expr {$line_y + 0.8}]
    rect metal5 [expr {$vx_x - 0.8}] [expr {$sign * $vx_tap_end}] [expr {$vx_x + 0.8}] \
                [expr {$line_y + $sign * 0.8}]
    set via_y [expr {$sign * ($vx_tap_end + 0.8)}]
    via via4 $vx_x $via_y 1.2
    net_label $net metal5 [expr {$vx_x - 0.8}] [expr {$line_y - 0.8}] [expr {$vx_x + 0.8}] \
              [expr {$line_y + 0.8}]

    set tap_ys {}
    foreach inst {XO XZ} {
        lassign [port_box $inst [port_of_net $inst $net]] layer px1 py1 px2 py2
        set y [centre $py1 $py2]
        set half [expr {($py2 - $py1) / 2.0}]
        set out [expr {$vx_x > [centre $px1 $px2] ? 1 : -1}]
        set x3 [lift $layer $px1 $px2 $y [expr {2 * $half}] $out]
        rect metal4 [expr {min($x3, $vx_x)}] [expr {$y - $half}] [expr {max($x3, $vx_x)}] \
                    [expr {$y + $half}]
        lappend tap_ys [expr {$y - $sign * $half}]
    }
    set inner [expr {$sign > 0 ? min([lindex $tap_ys 0], [lindex $tap_ys 1]) \
                               : max([lindex $tap_ys 0], [lindex $tap_ys 1])}]
    rect metal4 [expr {$vx_x - 0.4}] $inner [expr {$vx_x + 0.4}] $via_y
}

# ------------------------------------------------------------------------------
# Tracks and headers
# ------------------------------------------------------------------------------
# A track of channel S that crosses one VX line is drawn across the other as
# well, so both lines pass the same tracks.

dict for {key span} $track_span {
    lassign [split $key ,] channel net
    lassign $span low high
    set x [dict get $track_x $channel $net]
    set header [dict exists $header_y $net]
    if {$header} {
        set y [dict get $header_y $net]
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {$channel eq "S" && ($high > $vx_y || $low < -$vx_y) && $high > -$vx_y && $low < $vx_y} {
        set reach [expr {$vx_y + 3.0}]
        set low [expr {min($low, -$reach)}]
        set high [expr {max($high, $reach)}]
    }
    set half [expr {[wire_width $net] / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {$low - [wire_width $net] / 2.0}] \
                [expr {$x + $half}] [expr {$high + [wire_width $net] / 2.0}]
    if {$header} {
        via via3 $x $y [via_size [wire_width $net]]
        reach_header $net [expr {$x - $half}] [expr {$x + $half}]
    } else {
        net_label $net metal3 [expr {$x - $half}] [expr {$high - 1.0}] [expr {$x + $half}] $high
    }
}

# A header spans only its own taps, and the port sits at its left end. Every
# femtofarad on a phase or decision line is charged at 20 MS/s, and headers
# run on to the left edge cost 0.18 mW at tt.
foreach net $header_nets {
    if {![dict exists $header_reach $net]} { error "net $net reaches no header" }
    lassign [dict get $header_reach $net] x1 x2
    set y [dict get $header_y $net]
    set half [expr {[wire_width $net] / 2.0}]
    rect metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# ports in the order of the schematic, inner nets named
foreach net [concat $core_ports $header_nets] {
    if {[info exists labelled($net)] || ![dict exists $header_y $net]} { continue }
    set labelled($net) 1
    set y [dict get $header_y $net]
    set half [expr {[wire_width $net] / 2.0}]
    lassign [dict get $header_reach $net] x1 x2
    set box [list $x1 [expr {$y - $half}] [expr {min($x1 + 1.0, $x2)}] [expr {$y + $half}]]
    if {$net in $core_ports} {
        port_label $net metal4 {*}$box
    } else {
        net_label $net metal4 {*}$box
    }
}

write_cell lysca_mdac
