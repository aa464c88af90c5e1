* ==============================================================================
* lysca_ramp_n.spice : cascoded NMOS ramp source, discharges OUTN
* ==============================================================================
* Mirror of lysca_ramp_p: the current leaves OUT while RAMP is high and STOP
* low, comes from AVDD at STOP until the enable opens, and stops outside
* RAMP.

.subckt lysca_ramp_n AVDD AVSS OUT IBIAS VBP RAMP RAMPB STOP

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
* Cascode gate: a replica of the cascode plus 26 kohm. It settles as slowly
* as the OUTP side's did at 10 uA, but its cascode is a third as wide, so
* the first conversions after reset move it by a few mV and the residue by
* under 0.01 mV; it keeps 10 uA for the power.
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
* The NMOS dump needs a rising gate, so STOP passes a small NAND and an
* inverter sized for the dump. The enable opens from a late copy of GD.

* X = not (RAMP and STOP), with STOP's low-Vt transistor at X; RAMP's PMOS
* lets the dump go within 0.2 ns of the end of RAMP
XXA      X      STOP   XM     AVSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXB      XM     RAMP   AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXC      X      RAMP   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXD      X      STOP   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump drive, GD = not X; GD falls at the end of RAMP
XGP      GD     X      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN      GD     X      AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* late copy of GD, a minimum inverter beside the dump drive
XLP      GDL    X      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN      GDL    X      AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable drive, GO = not (RAMPB or GDL): it closes on RAMP and opens after
* STOP or at the end of RAMP
XOA      GOM    GDL    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOB      GO     RAMPB  GOM    AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOC      GO     RAMPB  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOD      GO     GDL    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lysca_ramp_n
