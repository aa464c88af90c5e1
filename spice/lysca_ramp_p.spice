* ==============================================================================
* lysca_ramp_p.spice : cascoded PMOS ramp source, charges OUTP
* ==============================================================================
* The source and its cascode stay biased. The enable passes the current while
* RAMP is high, the dump takes it to AVSS at STOP, and the enable then opens,
* so the 0.66 mA flows only until the ramp stops. Nothing conducts outside
* RAMP.

.subckt lysca_ramp_p AVDD AVSS OUT IBIAS VBP RAMP RAMPB STOP

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* 10 uA from two NMOS bias units into the source diode, 20 uA from four into
* the cascode gate
XNB0     GS     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1     GS     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2     GC     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source diode, 1/94 of the source by width
XDS      GS     GS     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=4.7 l=0.35 ad=1.363 as=1.363 pd=10.18 ps=10.18
* Cascode gate: a replica of the cascode, two fingers at twice the current,
* plus 14 kohm, so the source keeps about 0.25 V across it at every corner.
* At 10 uA and 28 kohm the gate settled with about 170 ns on its 5 pF, so
* the first conversions after reset still moved the ramp current.
XDC      GCX    GCX    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=4.7 l=0.35 m=2 mult=2 ad=1.363 as=1.363 pd=10.18 ps=10.18
XRC      GCX    GC     AVSS  sky130_fd_pr__res_high_po w=0.35 l=14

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
* STOP arrives from the ZCD on the core's line and drives the dump gate
* through one NAND sized for it. The enable opens from a late copy of GD, so
* its gate edge reaches S2 only once the dump holds it.

* dump drive, GD = not (RAMP and STOP); STOP's transistor sits at GD and is
* low-Vt, so the dump turns on early in the edge of STOP
XGA      GD     STOP   GDM    AVSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGB      GDM    RAMP   AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* GD rises at the end of RAMP, within 0.2 ns; STOP's PMOS only holds GD
* before the crossing
XGC      GD     RAMP   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD      GD     STOP   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* late copy of GD, two minimum inverters
XLAP     GDI    GD     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLAN     GDI    GD     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBP     GDL    GDI    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLBN     GDL    GDI    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable drive, GO = not (RAMP and GDL): the enable closes on RAMP, as fast
* as an inv_4 would close it, and opens after STOP or at the end of RAMP
XOA      GO     RAMP   GOM    AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOB      GOM    GDL    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOC      GO     RAMP   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD      GO     GDL    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lysca_ramp_p
