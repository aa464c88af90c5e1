# ==============================================================================
# lysca_zcd.tcl : zero-crossing detector and STOP driver
# ==============================================================================
# One row between the supply rails and a bus stack, from the tail through the
# pair and the gain stage to the STOP driver. The sink of the gain stage
# closes the row, so that B and STOP stay short. The input pair is split into
# two halves a side, placed P N N P between dummies so both sides share one
# centroid.

load lysca_zcd -silent
set mirror 1

# ------------------------------------------------------------------------------
# Devices (model, name, w per finger, l, fingers, gate, terminal A, terminal B, body)
# ------------------------------------------------------------------------------

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

set zcd_devices [list \
    [list $nfet XT    16  1    20 IBIAS   AVSS T     AVSS] \
    [list $nfet XEO   10  0.15 4  GO      T    TE    AVSS] \
    [list $nfet XE    10  0.15 8  EN      TE   S     AVSS] \
    [list $nlvt XDUM0 4   0.15 4  AVSS    AVSS AVSS  AVSS] \
    [list $nlvt XIP0  4   0.15 4  INP     S    D1    AVSS] \
    [list $nlvt XIN0  4   0.15 4  INN     S    A     AVSS] \
    [list $nlvt XIN1  4   0.15 4  INN     S    A     AVSS] \
    [list $nlvt XIP1  4   0.15 4  INP     S    D1    AVSS] \
    [list $nlvt XDUM1 4   0.15 4  AVSS    AVSS AVSS  AVSS] \
    [list $pfet XLM   4   0.15 4  D1      AVDD A     AVDD] \
    [list $pfet XLD   4   0.15 4  D1      AVDD D1    AVDD] \
    [list $nfet XR    0.5 0.15 1  ENB     AVSS A     AVSS] \
    [list $pfet XG    4   0.15 4  A       AVDD B     AVDD] \
    [list $nfet XGE   5   0.15 2  EN      BS   B     AVSS] \
    [list $nfet XGS   16  1    8  IBIAS   AVSS BS    AVSS] \
    [list $pfet XDP   4   0.15 5  B       AVDD STOP  AVDD] \
    [list $nfet XDN   2.5 0.15 1  B       AVSS STOP  AVSS] \
    [list $nfet XON   0.42 0.15 1 STOP    AVSS GO    AVSS] \
    [list $pfet XOP   0.84 0.15 1 STOP    AVDD GO    AVDD]]

# the fast nodes take the tracks nearest the row
set zcd_buses {STOP B A D1 S BS T TE GO INP INN EN ENB IBIAS}
set zcd_ports {AVSS AVDD INP INN IBIAS EN ENB STOP}

# ------------------------------------------------------------------------------
# Row and buses
# ------------------------------------------------------------------------------

bus_stack $zcd_buses 2.3 [row_depth $zcd_devices]
set x 0.0
foreach device $zcd_devices {
    set x [row_device $x $device]
}
draw_stack $zcd_ports -1.0 $x

write_cell lysca_zcd
