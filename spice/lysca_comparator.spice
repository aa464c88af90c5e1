* ==============================================================================
* lysca_comparator.spice : StrongARM comparator with SR latch
* ==============================================================================
* OUT is high when INP - INN > REFP - REFN at the rise of STROBE. The SR latch
* holds the decision while STROBE is low.

.subckt lysca_comparator AVDD AVSS INP INN REFP REFN STROBE OUT OUTB

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------

* tail, 0.9 ns for a 1 mV decision at tt and 1.35 ns at ss_cold
XTAIL  TAIL  STROBE AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* signal and reference pairs, 3 um2 each for 4.4 mV of the 5.4 mV offset sigma
* Larger devices kick the ladder taps harder with their channel charge.
XSIGP  DP    INP    TAIL  AVSS  sky130_fd_pr__nfet_01v8 w=3   l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
XSIGN  DN    INN    TAIL  AVSS  sky130_fd_pr__nfet_01v8 w=3   l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
XREFN  DP    REFN   TAIL  AVSS  sky130_fd_pr__nfet_01v8 w=3   l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58
XREFP  DN    REFP   TAIL  AVSS  sky130_fd_pr__nfet_01v8 w=3   l=1    ad=0.87  as=0.87  pd=6.58 ps=6.58

* cross-coupled latch, longer than minimum to keep its offset share near 2 mV
XLNP   XP    XN     DP    AVSS  sky130_fd_pr__nfet_01v8 w=1   l=0.3  ad=0.29  as=0.29  pd=2.58 ps=2.58
XLNN   XN    XP     DN    AVSS  sky130_fd_pr__nfet_01v8 w=1   l=0.3  ad=0.29  as=0.29  pd=2.58 ps=2.58
XLPP   XP    XN     AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=1   l=0.3  ad=0.29  as=0.29  pd=2.58 ps=2.58
XLPN   XN    XP     AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=1   l=0.3  ad=0.29  as=0.29  pd=2.58 ps=2.58

* precharge while STROBE is low, minimum width for the least strobe load
XPXP   XP    STROBE AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPXN   XN    STROBE AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDP   DP    STROBE AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDN   DN    STROBE AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------

* inverters, small so as to load XP and XN lightly
* They give XP and XN the same load whatever the latch holds. A NAND latch on
* XP and XN loads them unequally, by the state it holds, which favours the
* previous decision.
XIPP   XPB   XP     AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIPN   XPB   XP     AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XINP   XNB   XN     AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XINN   XNB   XN     AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR latch, series PMOS twice as wide as the NMOS
* XPB rises when the INP side wins, which clears QB and sets Q.
XSPA   SPA   XNB    AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XSPB   Q     QB     SPA   AVDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XSNA   Q     XNB    AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSNB   Q     QB     AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRPA   RPA   XPB    AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XRPB   QB    Q      RPA   AVDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XRNA   QB    XPB    AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRNB   QB    Q      AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output drivers for the 0.3 pF of a decision line across the drawn core,
* about 0.5 ns edges; one on each latch node, so both carry the same load
XOPP   OUT   QB     AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
XOPN   OUT   QB     AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XONP   OUTB  Q      AVDD  AVDD  sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
XONN   OUTB  Q      AVSS  AVSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* wire loads, estimated
CWXP   XP    AVSS   1f
CWXN   XN    AVSS   1f
CWXPB  XPB   AVSS   1f
CWXNB  XNB   AVSS   1f
CWQ    Q     AVSS   2f
CWQB   QB    AVSS   2f
CWOUT  OUT   AVSS   2f
CWOUTB OUTB  AVSS   2f

.ends lysca_comparator
