* Lysca fine-phase loop: differential and common-mode loop gain

* ==============================================================================
* The stage is frozen in the fine phase at mid-code (D0 to D2 high). The
* differential loop is broken at the op-amp outputs (Tian: one voltage and
* one current run), at mid-swing and with the op-amp output held at each end
* of its excursion. The CMFB loop closes inside the op-amp, so it is found
* from the output common-mode impedance with CMC working and with CMC held by
* 1 F (Blackman).
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

VDD      vdd    0      {vdd}
RDD      vdd    AVDD   2

VCMS     vcms   0      0.9
RCM      vcms   VCM    20
VRPS     vrps   0      1.15
RRP      vrps   VREFP  20
VRNS     vrns   0      0.65
RRN      vrns   VREFN  20

VIPS     vips   0      0.9
RIP      vips   VINP   50
VINS     vins   0      0.9
RIN      vins   VINN   50

IB       AVDD   IBIAS  50u
XB       AVDD   0      IBIAS  VBP    lysca_bias

* ------------------------------------------------------------------------------
* Phases at their fine-phase levels
* ------------------------------------------------------------------------------

VHI      hi     0      {vdd}
VLO      lo     0      0
RP1      lo     PHI1   50
RP1B     hi     PHI1B  50
RP1E     lo     PHI1E  50
RP1EB    hi     PHI1EB 50
RP2      hi     PHI2   50
RP2B     lo     PHI2B  50
RP2E     hi     PHI2E  50
RPR      lo     PRESET 50
RPRB     hi     PRESETB 50
RRA      lo     RAMP   50
RRAB     hi     RAMPB  50
RCO      lo     COARSE 50
RCOB     hi     COARSEB 50
RFI      hi     FINE   50
RFIB     lo     FINEB  50
RCL      hi     CLSA   50
RCLB     lo     CLSAB  50
RD0      hi     D0     50
RD1      hi     D1     50
RD2      hi     D2     50
RD3      lo     D3     50
RD4      lo     D4     50
RD5      lo     D5     50

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------

XS       AVDD   0      VINP   VINN   VCM    VREFP  VREFN  VXP    VXN    OUTP   OUTN
+        PHI1   PHI1B  PHI1E  PHI1EB PHI2   PHI2B  D0     D1     D2     D3     D4     D5
+        lysca_sampler
XC       AVDD   0      OUTP   OUTN   AMPP   AMPN   VCM    COARSE COARSEB CLSA   CLSAB
+        PRESET PRESETB lysca_cls
XO       AVDD   0      VXN    VXP    OAP    OAN    VCM    IBIAS  VBP    FINE   FINEB
+        CLSA   CLSAB  lysca_opamp
XZ       AVDD   0      VXP    VXN    IBIAS  COARSE COARSEB STOP   lysca_zcd
XRP      AVDD   0      OUTP   IBIAS  VBP    RAMP   RAMPB  STOP   lysca_ramp_p
XRN      AVDD   0      OUTN   IBIAS  VBP    RAMP   RAMPB  STOP   lysca_ramp_n

* estimated wiring on OUT
CWP      OUTP   0      0.2p
CWN      OUTN   0      0.2p

* next stage, 0.5 pF a side with its bottom-plate switch closed during PHI2E
XNP      OUTP   NSP    sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XNN      OUTN   NSN    sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XNSPN    NSP    PHI2E  VCM    0      sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNSPP    NSP    lo     VCM    AVDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNSNN    NSN    PHI2E  VCM    0      sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNSNP    NSN    lo     VCM    AVDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Test fixtures
* ------------------------------------------------------------------------------

* loop break at the op-amp outputs, op-amp side OA, network side AMP
VBRP     AMPP   OAP    dc 0 ac 0
VBRN     AMPN   OAN    dc 0 ac 0
IBRP     0      OAP    dc 0 ac 0
IBRN     0      OAN    dc 0 ac 0

* VX, OUT and CMC only hold charge in the fine phase, so 1 Gohm paths give
* them their DC levels: VX sits at VCM with the op-amp's differential output
* fed back at unity less VSW (which offsets the output across its excursion),
* OUT sits at VCM, and CMC at VBCM plus 0.7 of the output common-mode error,
* the sense capacitors' share of the CMC node. A stronger path loses the DC
* level to junction leakage at 85 C.
VSW      sw     0      0
BDXP     dxp    0      V = v(VCM) + (v(OAP) - v(OAN) - v(sw)) / 2
BDXN     dxn    0      V = v(VCM) - (v(OAP) - v(OAN) - v(sw)) / 2
RDXP     dxp    VXP    1G
RDXN     dxn    VXN    1G
RDOP     OUTP   VCM    1G
RDON     OUTN   VCM    1G
BCM      cmd    0      V = v(xo.vbcm) + 0.7 * ((v(OAP) + v(OAN)) / 2 - v(VCM))
RDCM     cmd    xo.cmc 1G

* CMC frozen for the open-loop run of the common-mode loop
CFRZ     xo.cmc 0      1e-18

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save OAP OAN AMPP AMPN VXP VXN vbrp#branch vbrn#branch

* differential, voltage run
alter @VBRP[acmag] = 0.5
alter @VBRN[acmag] = 0.5
alter @VBRN[acphase] = 180
ac dec 20 1 100G
let vxr = real(v(OAP) - v(OAN))
let vxi = imag(v(OAP) - v(OAN))
let vyr = real(v(AMPP) - v(AMPN))
let vyi = imag(v(AMPP) - v(AMPN))
let ifr = real(i(VBRN) - i(VBRP))
let ifi = imag(i(VBRN) - i(VBRP))
let vir = real(v(VXN) - v(VXP))
let vii = imag(v(VXN) - v(VXP))
wrdata loop_dv.txt vxr vxi vyr vyi ifr ifi vir vii

* differential, current run
alter @VBRP[acmag] = 0
alter @VBRN[acmag] = 0
alter @IBRP[acmag] = 0.5
alter @IBRN[acmag] = 0.5
alter @IBRN[acphase] = 180
ac dec 20 1 100G
let vxr = real(v(OAP) - v(OAN))
let vxi = imag(v(OAP) - v(OAN))
let vyr = real(v(AMPP) - v(AMPN))
let vyi = imag(v(AMPP) - v(AMPN))
let ifr = real(i(VBRN) - i(VBRP))
let ifi = imag(i(VBRN) - i(VBRP))
let vir = real(v(VXN) - v(VXP))
let vii = imag(v(VXN) - v(VXP))
wrdata loop_di.txt vxr vxi vyr vyi ifr ifi vir vii

* common mode, 1 A into each output, loop working
alter @IBRN[acphase] = 0
alter @IBRP[acmag] = 1
alter @IBRN[acmag] = 1
ac dec 20 1 100G
let zr = real((v(OAP) + v(OAN)) / 2)
let zi = imag((v(OAP) + v(OAN)) / 2)
wrdata loop_cmc.txt zr zi

* and with CMC held
alter CFRZ = 1
ac dec 20 1 100G
let zr = real((v(OAP) + v(OAN)) / 2)
let zi = imag((v(OAP) + v(OAN)) / 2)
wrdata loop_cmo.txt zr zi

* loop gain at both ends of the output excursion, 0.54 V to 1.26 V a side;
* VSW is set 10 mV past it, so the end runs clear the post-processor's 0.72 V
* check with as little as 37 dB of op-amp gain
alter CFRZ = 1e-18
alter @IBRN[acphase] = 180
alter VSW dc = -0.73
op
let vod = v(OAP) - v(OAN)
wrdata loop_op_m.txt vod
alter @IBRP[acmag] = 0
alter @IBRN[acmag] = 0
alter @VBRP[acmag] = 0.5
alter @VBRN[acmag] = 0.5
ac dec 20 1 100G
let vxr = real(v(OAP) - v(OAN))
let vxi = imag(v(OAP) - v(OAN))
let vyr = real(v(AMPP) - v(AMPN))
let vyi = imag(v(AMPP) - v(AMPN))
let ifr = real(i(VBRN) - i(VBRP))
let ifi = imag(i(VBRN) - i(VBRP))
let vir = real(v(VXN) - v(VXP))
let vii = imag(v(VXN) - v(VXP))
wrdata loop_dv_m.txt vxr vxi vyr vyi ifr ifi vir vii
alter @VBRP[acmag] = 0
alter @VBRN[acmag] = 0
alter @IBRP[acmag] = 0.5
alter @IBRN[acmag] = 0.5
ac dec 20 1 100G
let vxr = real(v(OAP) - v(OAN))
let vxi = imag(v(OAP) - v(OAN))
let vyr = real(v(AMPP) - v(AMPN))
let vyi = imag(v(AMPP) - v(AMPN))
let ifr = real(i(VBRN) - i(VBRP))
let ifi = imag(i(VBRN) - i(VBRP))
let vir = real(v(VXN) - v(VXP))
let vii = imag(v(VXN) - v(VXP))
wrdata loop_di_m.txt vxr vxi vyr vyi ifr ifi vir vii

alter VSW dc = 0.73
op
let vod = v(OAP) - v(OAN)
wrdata loop_op_p.txt vod
alter @IBRP[acmag] = 0
alter @IBRN[acmag] = 0
alter @VBRP[acmag] = 0.5
alter @VBRN[acmag] = 0.5
ac dec 20 1 100G
let vxr = real(v(OAP) - v(OAN))
let vxi = imag(v(OAP) - v(OAN))
let vyr = real(v(AMPP) - v(AMPN))
let vyi = imag(v(AMPP) - v(AMPN))
let ifr = real(i(VBRN) - i(VBRP))
let ifi = imag(i(VBRN) - i(VBRP))
let vir = real(v(VXN) - v(VXP))
let vii = imag(v(VXN) - v(VXP))
wrdata loop_dv_p.txt vxr vxi vyr vyi ifr ifi vir vii
alter @VBRP[acmag] = 0
alter @VBRN[acmag] = 0
alter @IBRP[acmag] = 0.5
alter @IBRN[acmag] = 0.5
ac dec 20 1 100G
let vxr = real(v(OAP) - v(OAN))
let vxi = imag(v(OAP) - v(OAN))
let vyr = real(v(AMPP) - v(AMPN))
let vyi = imag(v(AMPP) - v(AMPN))
let ifr = real(i(VBRN) - i(VBRP))
let ifi = imag(i(VBRN) - i(VBRP))
let vir = real(v(VXN) - v(VXP))
let vii = imag(v(VXN) - v(VXP))
wrdata loop_di_p.txt vxr vxi vyr vyi ifr ifi vir vii
.endc

.end
