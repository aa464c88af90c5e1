# ==============================================================================
# lysca_ramp.tcl : cascoded ramp sources of both sides
# ==============================================================================
# One proc draws both sources as one row between the supply rails and a bus
# stack. Side N puts the complementary device in each place and is mirrored
# about y = 0, so its buses lie below its row and its rails above.

# ------------------------------------------------------------------------------
# Devices (model, name, w per finger, l, fingers, gate, terminal A, terminal B, body)
# ------------------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set hvt  sky130_fd_pr__pfet_01v8_hvt
set res  sky130_fd_pr__res_high_po

set ramp_devices(P) [list \
    [list $nfet XNBS 2    1    2  IBIAS AVSS GS   AVSS] \
    [list $nfet XNBC 2    1    2  IBIAS AVSS GC   AVSS] \
    [list $pfet XDS  4.7  0.35 1  GS    AVDD GS   AVDD] \
    [list $pfet XDC  4.7  0.35 1  GCX   AVDD GCX  AVDD] \
    [list $res  XRC  0.35 28   1  {}    GCX  GC   AVSS] \
    [list $pfet XKS  30   20   1  GS    AVDD AVDD AVDD] \
    [list $pfet XKC  30   20   1  GC    AVDD AVDD AVDD] \
    [list $pfet XMS  22   0.35 20 GS    AVDD S1   AVDD] \
    [list $pfet XSO  10   0.15 6  GO    S1   S2   AVDD] \
    [list $pfet XSD  10   0.15 6  GD    S2   AVSS AVDD] \
    [list $pfet XMC  22   0.35 20 GC    S2   OUT  AVDD] \
    [list $nfet XGON 2.6  0.15 1  RAMP  AVSS GO   AVSS] \
    [list $hvt  XGOP 2    0.15 2  RAMP  AVDD GO   AVDD] \
    [list $nfet XGDA 2.6  0.15 1  RAMP  GDM  GD   AVSS] \
    [list $nfet XGDB 2.6  0.15 1  STOP  AVSS GDM  AVSS] \
    [list $hvt  XGDC 2    0.15 2  RAMP  AVDD GD   AVDD] \
    [list $hvt  XGDD 2    0.15 2  STOP  AVDD GD   AVDD]]

set ramp_devices(N) [list \
    [list $pfet XPBS 6    1    2  VBP    AVDD GS   AVDD] \
    [list $pfet XPBC 6    1    2  VBP    AVDD GC   AVDD] \
    [list $nfet XDS  2.5  0.5  1  GS     AVSS GS   AVSS] \
    [list $nfet XDC  2.5  0.5  1  GCX    AVSS GCX  AVSS] \
    [list $res  XRC  0.35 26   1  {}     GC   GCX  AVSS] \
    [list $nfet XKS  30   20   1  GS     AVSS AVSS AVSS] \
    [list $nfet XKC  30   20   1  GC     AVSS AVSS AVSS] \
    [list $nfet XMS  15.4 0.5  10 GS     AVSS S1   AVSS] \
    [list $nfet XSO  6.25 0.15 4  GO     S1   S2   AVSS] \
    [list ${nfet}_lvt XSD 6.25 0.15 4 GD S2   AVDD AVSS] \
    [list $nfet XMC  15.4 0.5  10 GC     S2   OUT  AVSS] \
    [list $nfet XGON 2.6  0.15 1  RAMPB  AVSS GO   AVSS] \
    [list $hvt  XGOP 2    0.15 2  RAMPB  AVDD GO   AVDD] \
    [list $nfet XGDA 2.6  0.15 1  RAMPB  AVSS GD   AVSS] \
    [list $nfet XGDB 2.6  0.15 1  STOPB  AVSS GD   AVSS] \
    [list $hvt  XGDC 2    0.15 2  RAMPB  AVDD GDM  AVDD] \
    [list $hvt  XGDD 2    0.15 2  STOPB  GDM  GD   AVDD]]

# ports that a side does not use end the stack as pads
set ramp_buses(P) {STOP GD GO GDM RAMP S1 S2 GS GCX GC IBIAS {OUT 1.2} STOPB RAMPB VBP}
set ramp_buses(N) {STOPB GD GO GDM RAMPB S1 S2 GS GCX GC VBP {OUT 1.2} STOP RAMP IBIAS}
set ramp_ports {AVSS AVDD IBIAS VBP RAMP RAMPB STOP STOPB OUT}

# ------------------------------------------------------------------------------
# One source
# ------------------------------------------------------------------------------

proc draw_ramp {side} {
    global ramp_devices ramp_buses ramp_ports
    set cell lysca_ramp_[string tolower $side]
    load $cell -silent
    set ::mirror [expr {$side eq "P" ? 1 : -1}]
    bus_stack $ramp_buses($side) 2.3 [row_depth $ramp_devices($side)]

    set x 0.0
    foreach device $ramp_devices($side) {
        set x [row_device $x $device]
    }
    draw_stack $ramp_ports -1.0 $x
    write_cell $cell
}

draw_ramp P
draw_ramp N
