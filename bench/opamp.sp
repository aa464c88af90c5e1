* Lysca op-amp: open-loop gain, swing, bandwidth, turn-on and supply current

* ==============================================================================
* Two copies of the op-amp. Copy A sits in the fine phase with a DC-only
* feedback path for the gain sweep and the open-loop AC run. Copy T is clocked
* through two fine phases in a capacitive loop for turn-on and current.
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

VDDB     vddb   0      {vdd}
RDDB     vddb   AVDDB  2
VDDA     vdda   0      {vdd}
RDDA     vdda   AVDDA  2
VDDT     vddt   0      {vdd}
RDDT     vddt   AVDDT  2

VCMS     vcms   0      0.9
RCM      vcms   VCM    20

* each copy has its own bias block on the bias supply; the block's own file is
* read here for configurations that do not list it
.include spice/lysca_bias.spice
IBA      AVDDB  IBIASA 50u
IBT      AVDDB  IBIAST 50u
XBA      AVDDB  0      IBIASA VBPA   lysca_bias
XBT      AVDDB  0      IBIAST VBPT   lysca_bias

* ------------------------------------------------------------------------------
* Copy A: fine phase, open loop at AC
* ------------------------------------------------------------------------------

VFA      fa     0      {vdd}
RFA      fa     FINEA  50
VFBA     fba    0      0
RFBA     fba    FINEBA 50
VCA      ca     0      {vdd}
RCA      ca     CLSAA  50
VCBA     cba    0      0
RCBA     cba    CLSABA 50

XOA      AVDDA  0      INPA   INNA   OUTPA  OUTNA  VCM    IBIASA VBPA
+        FINEA  FINEBA CLSAA  CLSABA lysca_opamp

* 0.55 pF load a side
XLPA     OUTPA  0      sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
XLNA     OUTNA  0      sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4

* Unity differential feedback at DC only, through 1 Gohm, with the inputs kept
* at VCM; VSW offsets the output for the swing sweep. The AC drive enters
* through 1 F. Both are test fixtures, not part of the stage.
VSW      sw     0      0
BFP      fbp    0      V = v(VCM) + (v(OUTNA) - v(OUTPA) + v(sw)) / 2
BFN      fbn    0      V = v(VCM) - (v(OUTNA) - v(OUTPA) + v(sw)) / 2
RFP      fbp    INPA   1G
RFN      fbn    INNA   1G
VACP     acp    0      dc 0 ac 0.5
VACN     acn    0      dc 0 ac 0.5 180
CACP     acp    INPA   1
CACN     acn    INNA   1

* The CMFB capacitors float at DC, so their charge is set here: CMC follows
* VBCM plus the output common-mode error divided down by about 0.7, the share
* of the sense capacitors in the CMC node. DC only, through 1 Gohm.
BCM      cmd    0      V = v(xoa.vbcm) + 0.7 * ((v(OUTPA) + v(OUTNA)) / 2 - v(VCM))
RCMC     cmd    xoa.cmc 1G

* ------------------------------------------------------------------------------
* Copy T: two fine phases at 20 MS/s
* ------------------------------------------------------------------------------

* FINE from tick 11 to 15.5, CLSA from 11.5 to 15.5, 100 ps edges
VFT      ft     0      pulse(0 {vdd} 5n 100p 100p 13.9625n 50n)
RFT      ft     FINET  50
VFBT     fbt    0      pulse({vdd} 0 5n 100p 100p 13.9625n 50n)
RFBT     fbt    FINEBT 50
VCT      ct     0      pulse(0 {vdd} 6.5625n 100p 100p 12.4n 50n)
RCT      ct     CLSAT  50
VCBT     cbt    0      pulse({vdd} 0 6.5625n 100p 100p 12.4n 50n)
RCBT     cbt    CLSABT 50

XOT      AVDDT  0      INPT   INNT   OUTPT  OUTNT  VCM    IBIAST VBPT
+        FINET  FINEBT CLSAT  CLSABT lysca_opamp

* the stage's capacitors, C2 from the output back to the input and C1 to VCM,
* plus 0.55 pF of load; 100 Mohm only defines the inputs at DC
XFP0     OUTPT  INNT   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XFP1     OUTPT  INNT   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XFN0     OUTNT  INPT   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XFN1     OUTNT  INPT   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIP0     INNT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIP1     INNT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIP2     INNT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIP3     INNT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIP4     INNT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIP5     INNT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIN0     INPT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIN1     INPT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIN2     INPT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIN3     INPT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIN4     INPT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIN5     INPT   VCM    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
RDP      INPT   VCM    100Meg
RDN      INNT   VCM    100Meg
XLPT     OUTPT  0      sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
XLNT     OUTNT  0      sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save OUTPA OUTNA INPA INNA OUTPT OUTNT FINET AVDDT VCM vddt#branch

* gain against output, unity feedback offset by VSW
dc VSW -0.9 0.9 0.05
let vod = v(OUTPA) - v(OUTNA)
let verr = v(INPA) - v(INNA)
let vcmo = (v(OUTPA) + v(OUTNA)) / 2
wrdata opamp_dc.txt vod verr vcmo

* open loop at VSW = 0
ac dec 20 1k 100G
let gr = real(v(OUTPA) - v(OUTNA))
let gi = imag(v(OUTPA) - v(OUTNA))
wrdata opamp_ac.txt gr gi

* two fine phases, with copy A's 1 F couplers shrunk so they do not hold
* the time step down
alter CACP = 1f
alter CACN = 1f
tran 10p 75n
let iop = -i(VDDT)
let vsup = v(AVDDT)
let fine = v(FINET)
let vcmo = (v(OUTPT) + v(OUTNT)) / 2
let vcm = v(VCM)
wrdata opamp_tran.txt iop vsup fine vcmo vcm
.endc

.end
