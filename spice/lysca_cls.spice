* ==============================================================================
* lysca_cls.spice : level-shifting capacitors and output presets
* ==============================================================================
* Six 10 x 10 um MIM units a side between OUT and the plate X. X sits at VCM
* while COARSE is high, floats, then follows the op-amp output from CLSA.
* Six units rather than four give gamma = 0.44 against the 1.6 pF that OUT
* carries besides them, so the op-amp corrects the overshoot with +-0.26 V.

.subckt lysca_cls AVDD AVSS OUTP OUTN AMPP AMPN VCM COARSE COARSEB CLSA CLSAB
+ PRESET PRESETB

* ------------------------------------------------------------------------------
* Side P
* ------------------------------------------------------------------------------

* level-shifting units
XCP0     OUTP XP  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP1     OUTP XP  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP2     OUTP XP  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP3     OUTP XP  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP4     OUTP XP  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP5     OUTP XP  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* plate to VCM, low-Vt, 75 ohm against 0.4 mA of ramp displacement current
XHPN     XP     COARSE VCM    AVSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XHPP     XP     COARSEB VCM    AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* plate to the op-amp, 75 ohm against 1.26 pF keeps the pole past 1.6 GHz
XAPN     XP     CLSA   AMPP   AVSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XAPP     XP     CLSAB  AMPP   AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Side N
* ------------------------------------------------------------------------------

* level-shifting units
XCN0     OUTN XN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN1     OUTN XN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN2     OUTN XN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN3     OUTN XN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN4     OUTN XN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN5     OUTN XN  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* plate to VCM, low-Vt, 75 ohm against 0.4 mA of ramp displacement current
XHNN     XN     COARSE VCM    AVSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XHNP     XN     COARSEB VCM    AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* plate to the op-amp, 75 ohm against 1.26 pF keeps the pole past 1.6 GHz
XANN     XN     CLSA   AMPN   AVSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XANP     XN     CLSAB  AMPN   AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Output presets
* ------------------------------------------------------------------------------
* OUT carries about 1.8 pF, so 60 ohm clears it in a fifth of PRESET.

XPP      OUTP   PRESET AVSS   AVSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPN      OUTN   PRESETB AVDD   AVDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends lysca_cls
