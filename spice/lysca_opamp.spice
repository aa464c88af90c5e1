* ==============================================================================
* lysca_opamp.spice : telescopic op-amp with switched-capacitor CMFB
* ==============================================================================
* Each branch device is a row of identical units, written as one instance
* with m and mult, and the replica that makes VBCM takes one unit of each row.
* The kit's current per micron depends on width, so only equal units give a
* replica that balances like the op-amp.

.subckt lysca_opamp AVDD AVSS INP INN OUTP OUTN VCM IBIAS VBP FINE FINEB CLSA
+ CLSAB

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

* forty units of 23 uA on a local gate, so that their turn-on kick stays
* off IBIAS; short and wide for 0.07 V of saturation voltage at ss_cold,
* where the regular-Vt pair leaves the tail 0.11 V
XT       TD     VBN    AVSS   AVSS   sky130_fd_pr__nfet_01v8 w=8 l=0.3 m=40 mult=40 ad=2.32 as=2.32 pd=16.58 ps=16.58

* enable, 10 mV at tt; in the drain so the current stays set by the gate.
* Written in the fingers that are drawn, because the kit bins by finger width.
XTS      TAIL   FINE   TD     AVSS  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* Regular Vt, so the tail sits 0.1 V lower than with low-Vt devices and the
* NMOS stack holds its gain down to 0.53 V at ff_hot (0.62 V with low-Vt).
* Short and wide for gm/Id of 17 at the hot corners, 8 mS a side, with a
* tenth less gate area on VX than the low-Vt pair of 8/0.35 had.
XIP      XP     INP    TAIL   AVSS   sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=20 mult=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XIN      XN     INN    TAIL   AVSS   sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=20 mult=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------

* NMOS, regular Vt for a higher gm ro than low-Vt at 0.15 to 0.3 V across
* them; 12/0.4 keeps 0.1 V of saturation voltage at the low end of the swing
XCNP     OUTN   VCASN  XP     AVSS   sky130_fd_pr__nfet_01v8 w=12 l=0.4 m=20 mult=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCNN     OUTP   VCASN  XN     AVSS   sky130_fd_pr__nfet_01v8 w=12 l=0.4 m=20 mult=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS, 0.14 V of saturation voltage at ss_hot; wider ones cost more in
* output capacitance (closed-loop tau) than they give in gain
XCPP     OUTP   VCASP  YP     AVDD   sky130_fd_pr__pfet_01v8 w=16 l=0.3 m=20 mult=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCPN     OUTN   VCASP  YN     AVDD   sky130_fd_pr__pfet_01v8 w=16 l=0.3 m=20 mult=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* All of the load current is under CMFB, so no shared bias line sees the
* loads' gate charge change when they turn on. Short, to keep CMC light
* against the sense capacitors; 8/0.3 gives 0.19 V of saturation voltage at
* ss_hot on about the gate area of the first cut's 6/0.35. Wider loads
* weaken the CMFB, which then holds the output common mode less well in the
* fine phase.
XMP      LP     CMC    AVDD   AVDD   sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN      LN     CMC    AVDD   AVDD   sky130_fd_pr__pfet_01v8 w=8 l=0.3 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* enables, 25 mV at tt, in the drains for the same reason as the tail's,
* written in their drawn fingers
XLSP     YP     FINEB  LP     AVDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLSN     YN     FINEB  LN     AVDD  sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Output hold and CMFB
* ------------------------------------------------------------------------------

* outputs to VCM while CLSA is low, low-Vt because regular devices barely
* conduct at mid-rail; two fingers each, as drawn
XHPN     OUTP   CLSAB  VCM    AVSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHPP     OUTP   CLSA   VCM    AVDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHNN     OUTN   CLSAB  VCM    AVSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHNP     OUTN   CLSA   VCM    AVDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sense capacitors
XCCP     OUTP   CMC    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCCN     OUTN   CMC    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMC to the replica level while CLSA is low. The refresh ends with the hold,
* not at FINE, so CMC does not float while the op-amp turns on.
XRCN     CMC    CLSAB  VBCM   AVSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCP     CMC    CLSA   VBCM   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Tail gate: twice 2.3 PMOS bias units into a tail unit, which sits under
* a pair unit at VCM and a tail enable, so it works at the tail's own drain
* voltage and the tail keeps its current where it leaves saturation. The
* doubled current settles VBN within 0.1 us of AVDD at every corner. No
* charge is cancelled from FINEB: the doubled diode brings VBN back from the
* tail's turn-on kick in about 9 ns of the 17 ns fine phase (supply current
* within 1%), at every corner alike.
XNP      VBN    VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=13.8 l=1 m=2 mult=2 ad=4.002 as=4.002 pd=28.18 ps=28.18
XNDC     VBN    VCM    NDR    AVSS  sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNDS     NDR    AVDD   NDD    AVSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND      NDD    VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKT      VBN    AVSS   sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* VCASN: SR copies the tail node (two pair units at VCM over two tail units,
* less the diode current), and a weak diode on top adds the cascode Vgs plus
* about 0.17 V for the pair. Six bias units charge XKN and the cascode gates
* from VBP; every device is doubled, so the node voltages stay as before.
XSK      SR     VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA      AVDD   VCM    SR     AVSS  sky130_fd_pr__nfet_01v8 w=10 l=0.25 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSD      VCASN  VCASN  SR     AVSS  sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 m=4 mult=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSP      VCASN  VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=6 l=1 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKN      VCASN  AVSS   sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* VCASP: wide-swing pair, the upper device in triode leaves about 0.27 V
* across the loads at ss_hot, so the PMOS cascodes keep 0.15 V at 1.26 V
* out; two units each charge XKP twice as fast
XQK      VCASP  IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2      VCASP  VCASP  QY     AVDD  sky130_fd_pr__pfet_01v8 w=3.2 l=0.35 m=2 mult=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
XQ1      QY     VCASP  AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2.5 l=1 m=2 mult=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XKP      VCASP  AVDD   sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* ------------------------------------------------------------------------------
* CMFB reference
* ------------------------------------------------------------------------------

* half-circuit replica at 1/20, one unit of each row, enables always on and
* scaled with it; the CMFB load is diode-connected through the cascodes, so
* CMC = VBCM balances the op-amp's branches
XRT      RD     VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRTS     RS     AVDD   RD     AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRI      RX     VCM    RS     AVSS  sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRC      VBCM   VCASN  RX     AVSS  sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRPC     VBCM   VCASP  RY     AVDD  sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRLS     RY     AVSS   RL     AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM      RL     VBCM   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Holds CMC through the loads' turn-on kick until CLSA. To AVSS, so that
* VBCM starts low at power-up and XRM pulls it up at once; tied to AVDD it
* started at AVDD and waited for the replica to pull it down.
XKB      VBCM   AVSS   sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* The loads pull CMC down as they turn on; FINE rising puts about the same
* charge back while the refresh still ties CMC to VBCM.
XKBC     CMC    FINE   sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

.ends lysca_opamp
