# ==============================================================================
# lysca_ramp.tcl : cascoded ramp sources of both sides
# ==============================================================================
# One proc draws both sources as one row between the supply rails and a bus
# stack. Side N is mirrored about y = 0, so its buses lie below its row and
# its rails above. The enable drive sits by the enable and the dump drive by
# the dump, with STOP's gates near the right edge and the core's STOP track.

# ------------------------------------------------------------------------------
# Devices (model, name, w per finger, l, fingers, gate, terminal A, terminal B, body)
# ------------------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set res  sky130_fd_pr__res_high_po

set ramp_devices(P) [list \
    [list $nfet XNBS 2    1    2  IBIAS AVSS GS   AVSS] \
    [list $nfet XNBC 2    1    4  IBIAS AVSS GC   AVSS] \
    [list $pfet XDS  4.7  0.35 1  GS    AVDD GS   AVDD] \
    [list $pfet XDC  4.7  0.35 2  GCX   AVDD GCX  AVDD] \
    [list $res  XRC  0.35 14   1  {}    GCX  GC   AVSS] \
    [list $pfet XKS  30   20   1  GS    AVDD AVDD AVDD] \
    [list $pfet XKC  30   20   1  GC    AVDD AVDD AVDD] \
    [list $pfet XMS  22   0.35 20 GS    AVDD S1   AVDD] \
    [list $pfet XSO  10   0.15 6  GO    S1   S2   AVDD] \
    [list $nfet XOA  2    0.15 3  RAMP  GOM  GO   AVSS] \
    [list $nfet XOB  2    0.15 3  GDL   AVSS GOM  AVSS] \
    [list $pfet XOC  2    0.15 2  RAMP  AVDD GO   AVDD] \
    [list $pfet XOD  2    0.15 1  GDL   AVDD GO   AVDD] \
    [list $pfet XLBP 0.84 0.15 1  GDI   AVDD GDL  AVDD] \
    [list $nfet XLBN 0.42 0.15 1  GDI   AVSS GDL  AVSS] \
    [list $pfet XMC  22   0.35 20 GC    S2   OUT  AVDD] \
    [list $pfet XSD  10   0.15 6  GD    S2   AVSS AVDD] \
    [list $pfet XGC  2    0.15 2  RAMP  AVDD GD   AVDD] \
    [list $nfet XGB  2    0.15 6  RAMP  AVSS GDM  AVSS] \
    [list $nlvt XGA  2    0.15 6  STOP  GDM  GD   AVSS] \
    [list $pfet XGD  1    0.15 1  STOP  AVDD GD   AVDD] \
    [list $pfet XLAP 0.84 0.15 1  GD    AVDD GDI  AVDD] \
    [list $nfet XLAN 0.42 0.15 1  GD    AVSS GDI  AVSS]]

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
    [list $pfet XOA  2    0.15 3  GDL    AVDD GOM  AVDD] \
    [list $pfet XOB  2    0.15 3  RAMPB  GOM  GO   AVDD] \
    [list $nfet XOC  2    0.15 1  RAMPB  AVSS GO   AVSS] \
    [list $nfet XOD  1    0.15 1  GDL    AVSS GO   AVSS] \
    [list $nfet XMC  15.4 0.5  10 GC     S2   OUT  AVSS] \
    [list $nlvt XSD  6.25 0.15 4  GD     S2   AVDD AVSS] \
    [list $nfet XGN  2    0.15 2  X      AVSS GD   AVSS] \
    [list $pfet XGP  2    0.15 8  X      AVDD GD   AVDD] \
    [list $pfet XLP  0.84 0.15 1  X      AVDD GDL  AVDD] \
    [list $nfet XLN  0.42 0.15 1  X      AVSS GDL  AVSS] \
    [list $pfet XXC  2    0.15 2  RAMP   AVDD X    AVDD] \
    [list $nfet XXB  2    0.15 4  RAMP   AVSS XM   AVSS] \
    [list $nlvt XXA  2    0.15 4  STOP   XM   X    AVSS] \
    [list $pfet XXD  1    0.15 1  STOP   AVDD X    AVDD]]

# ports that a side does not use end the stack as pads
set ramp_buses(P) {STOP GD GDM GDI GDL GO GOM RAMP S1 S2 GS GCX GC IBIAS {OUT 1.2} RAMPB VBP}
set ramp_buses(N) {STOP X XM GD GDL GO GOM RAMP RAMPB S1 S2 GS GCX GC VBP {OUT 1.2} IBIAS}
set ramp_ports {AVSS AVDD IBIAS VBP RAMP RAMPB STOP OUT}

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
