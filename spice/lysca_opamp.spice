* ==============================================================================
* lysca_opamp.spice : two-stage op-amp with switched-capacitor CMFB
* ==============================================================================

.subckt lysca_opamp AVDD AVSS INP INN OUTP OUTN VCM IBIAS VBP FINE FINEB CLSA
+ CLSAB

* Both stages stay on. Switching them with FINE kicked VCASP, CMC and V1 by
* 10 to 25 mV, which could not settle in the half tick before CLSA. FINE and
* FINEB are therefore unused.

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* four tail units of 25 uA
XT       TAIL   VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low-Vt so the tail keeps its headroom under VX = 0.9 V at ss_cold
XIP      XP     INP    TAIL   AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN      XN     INN    TAIL   AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes, NMOS of the pair's type so that VCASN tracks it
XCNP     V1P    VCASN  XP     AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCNN     V1N    VCASN  XN     AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCPP     V1P    VCASP  YP     AVDD  sky130_fd_pr__pfet_01v8 w=16 l=0.35 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCPN     V1N    VCASP  YN     AVDD  sky130_fd_pr__pfet_01v8 w=16 l=0.35 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Loads, the drivers' unit so that the drivers mirror them. Short, because
* the drivers' gates load V1 and the cascodes restore the gain.
XLP      YP     G      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLN      YN     G      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Common mode by a resistive midpoint on the load gates. The capacitors let
* G follow V1 at high frequency, because the gates alone behind 100 kohm
* would leave this local loop with little margin.
XRGP     V1P    G      AVSS   sky130_fd_pr__res_high_po w=0.35 l=108
XRGN     V1N    G      AVSS   sky130_fd_pr__res_high_po w=0.35 l=108
XCGP     V1P    G      sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCGN     V1N    G      sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* V1P and V1N equal while CLSA is low, so that each fine phase starts balanced
XEQN     V1P    CLSAB  V1N    AVSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEQP     V1P    CLSA   V1N    AVDD  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* drivers, four and a half times the loads, under cascodes
XDP      DP     V1P    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=9 mult=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDN      DN     V1N    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=9 mult=9 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCDP     OUTP   VCASP  DP     AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCDN     OUTN   VCASP  DN     AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sinks under CMFB, short under a cascode to keep CMC light
XBP      SP     CMC    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN      SN     CMC    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKP      OUTP   VCASN  SP     AVSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKN      OUTN   VCASN  SN     AVSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitors, with resistors that move the zero into the left half-plane
XMCP     OUTP   MP     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMCN     OUTN   MN     sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMRP     MP     V1P    AVSS   sky130_fd_pr__res_high_po w=1 l=8
XMRN     MN     V1N    AVSS   sky130_fd_pr__res_high_po w=1 l=8

* estimated wiring
CWOP     OUTP   AVSS   10f
CWON     OUTN   AVSS   10f
CWCM     CMC    AVSS   5f

* ------------------------------------------------------------------------------
* Output hold and CMFB
* ------------------------------------------------------------------------------

* outputs to VCM while CLSA is low, low-Vt because regular devices barely
* conduct at mid-rail
XHPN     OUTP   CLSAB  VCM    AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHPP     OUTP   CLSA   VCM    AVDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHNN     OUTN   CLSAB  VCM    AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHNP     OUTN   CLSA   VCM    AVDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sense capacitors
XCCP     OUTP   CMC    sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCCN     OUTN   CMC    sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* CMC to the replica level while CLSA is low
XRCN     CMC    CLSAB  VBCM   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCP     CMC    CLSA   VBCM   AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* tail gate, 2.5 PMOS bias units into half a tail unit
XNP      VBN    VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XND      VBN    VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKT      VBN    AVSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* VCASN: SR copies the tail node (a pair unit at VCM over half a tail unit),
* and a weak diode on top adds the cascode Vgs plus about 0.15 V for the pair
XSK      SR     VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA      AVDD   VCM    SR     AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD      VCASN  VCASN  SR     AVSS  sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSP      VCASN  VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKN      VCASN  AVSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* VCASP: wide-swing pair, the upper device in triode leaves about 0.3 V across
* the loads and drivers
XQK      VCASP  IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2      VCASP  VCASP  QY     AVDD  sky130_fd_pr__pfet_01v8 w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
XQ1      QY     VCASP  AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKQ      VCASP  AVDD   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* CMFB reference
* ------------------------------------------------------------------------------

* one driver unit on G under its cascode into one sink unit under its
* cascode, as a diode
XRD      RD     G      AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRC      VBCM   VCASP  RD     AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRK      VBCM   VCASN  RS     AVSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB      RS     VBCM   AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends lysca_opamp
