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

XMS      S1     GS     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=154 l=0.5 ad=44.66 as=44.66 pd=308.58 ps=308.58
XMC      S2     GC     S1     AVSS  sky130_fd_pr__nfet_01v8 w=154 l=0.5 ad=44.66 as=44.66 pd=308.58 ps=308.58

* transmission gate
XSON     OUT    GO     S2     AVSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSOP     OUT    GOP    S2     AVDD  sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* S2 carries as much as in lysca_ramp_p, so both outputs take the same jump
* at the start of RAMP and the output common mode stays near AVDD/2
XKB      S2     AVSS   sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* dump to AVDD, which also leaves S2 at the preset level of OUT
XSD      S2     GD     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* both halves close on STOPB through one path, as in lysca_ramp_p, so both
* sources start and stop together; the dump opens after them
XGP RAMP  STOPB AVSS AVSS AVDD AVDD GOP sky130_fd_sc_hd__nand2_4
XGO GOP         AVSS AVSS AVDD AVDD GO  sky130_fd_sc_hd__inv_2
XGD RAMP  GOP   AVSS AVSS AVDD AVDD GD  sky130_fd_sc_hd__nand2_2

.ends lysca_ramp_n
