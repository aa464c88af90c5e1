* ==============================================================================
* lysca_ramp_n.spice : cascoded NMOS ramp source, discharges OUTN
* ==============================================================================
* Mirror of lysca_ramp_p: the current leaves OUT while RAMP is high and STOP
* low, comes from AVDD after STOP, and stops outside RAMP.

.subckt lysca_ramp_n AVDD AVSS OUT IBIAS VBP RAMP RAMPB STOP STOPB

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* 10 uA from two PMOS bias units into each diode
XPB0     GS     VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB1     GS     VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB2     GC     VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB3     GC     VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* source diode, 1/62 of the source by width
XDS      GS     GS     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cascode gate: a replica of the cascode plus 26 kohm
XDC      GCX    GCX    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRC      GC     GCX    AVSS  sky130_fd_pr__res_high_po w=0.35 l=26

* MOS decoupling, 5 pF each
XKS      AVSS   GS     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
XKC      AVSS   GC     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ------------------------------------------------------------------------------
* Source and steering
* ------------------------------------------------------------------------------

* 0.66 mA, so source and cascode need 0.45 V above AVSS
XMS      S1     GS     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=154 l=0.5 ad=44.66 as=44.66 pd=308.58 ps=308.58
* enable
XSO      S2     GO     S1     AVSS  sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMC      OUT    GC     S2     AVSS  sky130_fd_pr__nfet_01v8 w=154 l=0.5 ad=44.66 as=44.66 pd=308.58 ps=308.58
* dump, low-Vt so it lifts S2 far enough to cut the cascode off
XSD      AVDD   GD     S2     AVSS  sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ------------------------------------------------------------------------------
* Steering gates
* ------------------------------------------------------------------------------
* Transistors of an inv_4 and a nor2_4 of the standard cells, one instance for
* each parallel group.

* enable drive, GO = not RAMPB
XGON     GO     RAMPB  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XGOP     GO     RAMPB  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dump drive, GD = not (RAMPB or STOPB)
XGDA     GD     RAMPB  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XGDB     GD     STOPB  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XGDC     GDM    RAMPB  AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDD     GD     STOPB  GDM    AVDD  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lysca_ramp_n
