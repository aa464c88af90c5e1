* ==============================================================================
* lysca_zcd.spice : zero-crossing detector driving STOP
* ==============================================================================
* An NMOS pair with a mirror load, a PMOS gain stage and an inverter. STOP
* rises when INP crosses above INN. Both stages draw current only while EN
* is high.

.subckt lysca_zcd AVDD AVSS INP INN IBIAS EN ENB STOP

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* tail of 160 bias units, 800 uA, so the drawn ZCD, with the wiring of its
* leaf and the ramp sources on STOP, stops within 0.43 ns at the slow corners
XT       T      IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
* enable in series with the tail
XE       S      EN     TE     AVSS  sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The tail opens once STOP has risen, which saves its 0.8 mA for the rest of
* RAMP. The pair then carries nothing, A stays high on the mirror's leakage,
* and the gain stage's sink keeps B low, so STOP holds until RAMP falls.
* Half the enable's width: the wider the switch, the more its node loads
* the tail, and 80 um cost 5 ps of STOP delay against 40 um.
XEO      TE     GO     T      AVSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* input pair, low-Vt so the tail keeps its headroom with VX at 0.9 V
XIP      D1     INP    S      AVSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XIN      A      INN    S      AVSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* mirror load
XLD      D1     D1     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLM      A      D1     AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* hold A low while disabled, so STOP starts low
XR       A      ENB    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* The PMOS matches the load, so it carries the load current at balance and
* B trips with A just above D1 at every corner.

XG       B      A      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sink of 64 bias units, 320 uA, below the 400 uA of the PMOS at balance
XGS      BS     IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
* enable, narrow because it works as a cascode while B falls and its drain
* loads B
XGE      B      EN     BS     AVSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------

* inverter with a strong PMOS, so STOP rises as soon as B leaves the rail.
* It drives the core's STOP line and the dump gates of both ramp sources.
* The 8:1 ratio sets the trip point, and with it the ZCD's offset; it is
* kept when the inverter is resized.
XDP      STOP   B      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDN      STOP   B      AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* tail gate, minimum size so that it barely loads STOP
XON      GO     STOP   AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP      GO     STOP   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends lysca_zcd
