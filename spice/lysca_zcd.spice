* ==============================================================================
* lysca_zcd.spice : zero-crossing detector driving STOP
* ==============================================================================
* An NMOS pair with a mirror load drives an inverter chain. STOP rises when INP
* crosses above INN. The pair draws current only while COARSE is high.

.subckt lysca_zcd AVDD AVSS INP INN IBIAS COARSE COARSEB STOP STOPB

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* tail of twenty bias units, 100 uA
XT       T      IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* enable in series with the tail
XE       S      COARSE T      AVSS  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input pair, short channel for speed; offset only moves the constant overshoot
XIP      D1     INP    S      AVSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN      A      INN    S      AVSS  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load
XLD      D1     D1     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLM      A      D1     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hold A low while disabled, so STOP starts low
XR       A      COARSEB AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

XI1 A  AVSS AVSS AVDD AVDD N1 sky130_fd_sc_hd__inv_1
XI2 N1 AVSS AVSS AVDD AVDD N2 sky130_fd_sc_hd__inv_2
XI3 N2 AVSS AVSS AVDD AVDD STOPB sky130_fd_sc_hd__inv_4
XI4 STOPB AVSS AVSS AVDD AVDD STOP sky130_fd_sc_hd__inv_4

.ends lysca_zcd
