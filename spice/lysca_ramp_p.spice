* ==============================================================================
* lysca_ramp_p.spice : cascoded PMOS ramp source, charges OUTP
* ==============================================================================
* The source and its cascode stay biased. A transmission gate passes the
* current to OUT while RAMP is high and STOP low, the dump switch takes it to
* AVSS after STOP, and nothing conducts outside RAMP, so the 0.66 mA flows for
* at most the 6.25 ns window.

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

* 0.66 mA at low density, so source and cascode leave AVDD - 0.45 V to OUT
XMS      S1     GS     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=440 l=0.35 ad=127.6 as=127.6 pd=880.58 ps=880.58
XMC      S2     GC     S1     AVDD  sky130_fd_pr__pfet_01v8 w=440 l=0.35 ad=127.6 as=127.6 pd=880.58 ps=880.58

* transmission gate; S2 follows OUT over the whole swing, so the cascode drain
* loads OUT the same at every level
XSOP     OUT    GO     S2     AVDD  sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XSON     OUT    GON    S2     AVSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* dump to AVSS, which also leaves S2 at the preset level of OUT for the next ramp
XSD      S2     GD     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Both halves of the gate close on STOPB through one path, so the current
* stops at the same time at every level. The dump opens only after the gate
* has closed; opened earlier it pulls S2 below a high OUT, and the gate then
* discharges OUT into it.
XGO RAMP  STOPB AVSS AVSS AVDD AVDD GO  sky130_fd_sc_hd__nand2_4
XGN GO          AVSS AVSS AVDD AVDD GON sky130_fd_sc_hd__inv_2
XGD RAMPB GON   AVSS AVSS AVDD AVDD GD  sky130_fd_sc_hd__nor2_2

.ends lysca_ramp_p
