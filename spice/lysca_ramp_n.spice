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

* source diode, 1/55 of the source
XDS      GS     GS     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
* cascode gate a diode a quarter as strong
XDC      GC     GC     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decoupling against the steering edges
XKS GS AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XKC GC AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Source and steering
* ------------------------------------------------------------------------------

* 0.55 mA with about 0.2 V of overdrive
XMS      S1     GS     AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=77 l=0.5 ad=22.33 as=22.33 pd=154.58 ps=154.58
* cascode, R_O past 200 kohm
XMC      S2     GC     S1     AVSS  sky130_fd_pr__nfet_01v8 w=77 l=0.5 ad=22.33 as=22.33 pd=154.58 ps=154.58
* steering pair
XSO      OUT    GO     S2     AVSS  sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XSD      AVDD   GD     S2     AVSS  sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58

* steering gates, high selects
XGO RAMPB STOP  AVSS AVSS AVDD AVDD GO sky130_fd_sc_hd__nor2_4
XGD RAMPB STOPB AVSS AVSS AVDD AVDD GD sky130_fd_sc_hd__nor2_4

.ends lysca_ramp_n
