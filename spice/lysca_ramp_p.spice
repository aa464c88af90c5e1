* ==============================================================================
* lysca_ramp_p.spice : cascoded PMOS ramp source, charges OUTP
* ==============================================================================
* The source and its cascode stay biased. The steering pair sends the current
* to OUT while RAMP is high and STOP low, to AVSS after STOP, and nowhere
* outside RAMP, so the 0.55 mA flows for at most the 6.25 ns window.

.subckt lysca_ramp_p AVDD AVSS OUT IBIAS VBP RAMP RAMPB STOP STOPB

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------

* 10 uA from two NMOS bias units into each diode
XNB0     GS     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1     GS     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2     GC     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3     GC     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source diode, 1/55 of the source
XDS      GS     GS     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate a diode a quarter as strong, so the source keeps 0.1 V of margin
XDC      GC     GC     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=1.1 l=0.5 ad=0.319 as=0.319 pd=2.78 ps=2.78

* decoupling against the steering edges (Cgd kicks)
XKS GS AVDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XKC GC AVDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Source and steering
* ------------------------------------------------------------------------------

* 0.55 mA with 0.2 V of overdrive, so source and cascode leave AVDD - 0.45 V to OUT
XMS      S1     GS     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
* cascode, R_O past 200 kohm
XMC      S2     GC     S1     AVDD  sky130_fd_pr__pfet_01v8 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
* steering pair, 40 mV drop at 0.55 mA
XSO      OUT    GO     S2     AVDD  sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XSD      AVSS   GD     S2     AVDD  sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* steering gates, low selects
XGO RAMP STOPB AVSS AVSS AVDD AVDD GO sky130_fd_sc_hd__nand2_4
XGD RAMP STOP  AVSS AVSS AVDD AVDD GD sky130_fd_sc_hd__nand2_4

.ends lysca_ramp_p
