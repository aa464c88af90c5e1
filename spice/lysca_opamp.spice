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
* off IBIAS
XT       TD     VBN    AVSS   AVSS   sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable, 18 mV at 0.92 mA; in the drain so the current stays set by the gate
XTS      TAIL   FINE   TD     AVSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* low-Vt so the tail keeps 0.19 V under VX = 0.9 V at ss_cold; 2.8 uA/um
* for gm/Id of 17; twenty units a side give 8 mS, for a closed-loop tau at
* tt of 2.05 ns on the schematic and 2.5 ns extracted (ten gave 3.4 and 4.2)
XIP      XP     INP    TAIL   AVSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN      XN     INN    TAIL   AVSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------

* NMOS, same type and density as the pair so that VCASN tracks it
XCNP     OUTN   VCASN  XP     AVSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCNN     OUTP   VCASN  XN     AVSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS at 1.4 uA/um, 0.13 V of saturation voltage, so OUT reaches 1.24 V at
* ss_hot
XCPP     OUTP   VCASP  YP     AVDD   sky130_fd_pr__pfet_01v8 w=16 l=0.35 m=20 mult=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCPN     OUTN   VCASP  YN     AVDD   sky130_fd_pr__pfet_01v8 w=16 l=0.35 m=20 mult=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* All of the load current is under CMFB, so no shared bias line sees the
* loads' gate charge change when they turn on. Short, to keep CMC light
* against the sense capacitors.
XMP      LP     CMC    AVDD   AVDD   sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=20 mult=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN      LN     CMC    AVDD   AVDD   sky130_fd_pr__pfet_01v8 w=6 l=0.35 m=20 mult=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* enables, 23 mV, in the drains for the same reason as the tail's
XLSP     YP     FINEB  LP     AVDD  sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
XLSN     YN     FINEB  LN     AVDD  sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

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
XCCP     OUTP   CMC    sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCCN     OUTN   CMC    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMC to the replica level while CLSA is low. The refresh ends with the hold,
* not at FINE, so CMC does not float while the op-amp turns on.
XRCN     CMC    CLSAB  VBCM   AVSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRCP     CMC    CLSA   VBCM   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* tail gate, 2.5 PMOS bias units into half a tail unit
XNP      VBN    VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XND      VBN    VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKT      VBN    AVSS   sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* The tail's gate charge drops when it turns on and kicks VBN up; FINEB
* falling takes about the same charge back.
XKTC     VBN    FINEB  sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* VCASN: SR copies the tail node (a pair unit at VCM over one tail unit, less
* the diode current), and a weak diode on top adds the cascode Vgs plus about
* 0.15 V for the pair. Three bias units charge XKN three times faster.
XSK      SR     VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSA      AVDD   VCM    SR     AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD      VCASN  VCASN  SR     AVSS  sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 m=3 mult=3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XSP      VCASN  VBP    AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=6 l=1 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XKN      VCASN  AVSS   sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* VCASP: wide-swing pair, the upper device in triode leaves about 0.3 V across
* the loads; two units each charge XKP twice as fast
XQK      VCASP  IBIAS  AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2      VCASP  VCASP  QY     AVDD  sky130_fd_pr__pfet_01v8 w=1.6 l=0.35 m=2 mult=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XQ1      QY     VCASP  AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP      VCASP  AVDD   sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* ------------------------------------------------------------------------------
* CMFB reference
* ------------------------------------------------------------------------------

* half-circuit replica at 1/20, one unit of each row, enables always on and
* scaled with it; the CMFB load is diode-connected through the cascodes, so
* CMC = VBCM balances the op-amp's branches
XRT      RD     VBN    AVSS   AVSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTS     RS     AVDD   RD     AVSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRI      RX     VCM    RS     AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRC      VBCM   VCASN  RX     AVSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPC     VBCM   VCASP  RY     AVDD  sky130_fd_pr__pfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRLS     RY     AVSS   RL     AVDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM      RL     VBCM   AVDD   AVDD  sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* holds CMC through the loads' turn-on kick until CLSA
XKB      VBCM   AVDD   sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* The loads pull CMC down as they turn on; FINE rising puts about the same
* charge back while the refresh still ties CMC to VBCM.
XKBC     CMC    FINE   sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

.ends lysca_opamp
