* ==============================================================================
* lysca_zcd.spice : zero-crossing detector driving STOP
* ==============================================================================
* An NMOS pair with a mirror load, a PMOS gain stage and two inverters. STOP
* rises when INP crosses above INN. Both stages draw current only while
* COARSE is high.

.subckt lysca_zcd AVDD AVSS INP INN IBIAS COARSE COARSEB STOP STOPB

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* tail of eighty bias units, 400 uA
XT       T      IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* enable in series with the tail
XE       S      COARSE T      AVSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* input pair, low-Vt so the tail keeps its headroom with VX at 0.9 V
XIP      D1     INP    S      AVSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIN      A      INN    S      AVSS  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirror load
XLD      D1     D1     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLM      A      D1     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hold A low while disabled, so STOP starts low
XR       A      COARSEB AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* The PMOS matches the load, so it carries the load current at balance and
* B trips with A just above D1 at every corner.

XG       B      A      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink of thirty-two bias units, 160 uA, below the 200 uA of the PMOS at balance
XGS      BS     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XGE      B      COARSE BS     AVSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------

* inverter with a strong PMOS, so STOP rises as soon as B leaves the rail
XDP      STOP   B      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDN      STOP   B      AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* transistors of an inv_4 of the standard cells
XI2N     STOPB  STOP   AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 mult=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XI2P     STOPB  STOP   AVDD   AVDD  sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lysca_zcd
