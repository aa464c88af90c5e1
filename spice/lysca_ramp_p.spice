* ==============================================================================
* lysca_ramp_p.spice : cascoded PMOS ramp source, charges OUTP
* ==============================================================================
* The source and its cascode stay biased. The enable passes the current while
* RAMP is high, the dump takes it to AVSS after STOP, and nothing conducts
* outside RAMP, so the 0.66 mA flows for at most the 6.25 ns window.

.subckt lysca_ramp_p AVDD AVSS OUT IBIAS VBP RAMP RAMPB STOP STOPB

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* 10 uA from two NMOS bias units into each diode
XNB0     GS     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1     GS     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2     GC     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3     GC     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source diode, 1/94 of the source by width
XDS      GS     GS     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=4.7 l=0.35 ad=1.363 as=1.363 pd=10.18 ps=10.18
* cascode gate: a replica of the cascode plus 28 kohm, so the source keeps
* about 0.25 V across it at every corner
XDC      GCX    GCX    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=4.7 l=0.35 ad=1.363 as=1.363 pd=10.18 ps=10.18
XRC      GCX    GC     AVSS  sky130_fd_pr__res_high_po w=0.35 l=28

* MOS decoupling, 5 pF each; the gates of the source and cascode would
* otherwise take the turn-on charge and drift back during the ramp
XKS      AVDD   GS     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
XKC      AVDD   GC     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* ------------------------------------------------------------------------------
* Source and steering
* ------------------------------------------------------------------------------
* The switch sits between source and cascode, so the cascode drain is the only
* switched node OUT sees, and no node that follows OUT changes how it loads
* it. After STOP the dump pulls S2 down and cuts the cascode off at once.

* 0.66 mA at low density, so source and cascode leave AVDD - 0.45 V to OUT
XMS      S1     GS     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=440 l=0.35 ad=127.6 as=127.6 pd=880.58 ps=880.58
* enable, 40 mV at 0.66 mA
XSO      S2     GO     S1     AVDD  sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMC      OUT    GC     S2     AVDD  sky130_fd_pr__pfet_01v8 w=440 l=0.35 ad=127.6 as=127.6 pd=880.58 ps=880.58
* dump, holds S2 near |Vtp| while it carries the source current
XSD      AVSS   GD     S2     AVDD  sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ------------------------------------------------------------------------------
* Steering gates
* ------------------------------------------------------------------------------
* Transistors of an inv_4 and a nand2_4 of the standard cells, one instance
* for each parallel group, so a simulation evaluates six devices, not 24.

* enable drive, GO = not RAMP
XGON     GO     RAMP   AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XGOP     GO     RAMP   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dump drive, GD = not (RAMP and STOP)
XGDA     GD     RAMP   GDM    AVSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XGDB     GDM    STOP   AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XGDC     GD     RAMP   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGDD     GD     STOP   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lysca_ramp_p
