* Lysca op-amp: open-loop gain, swing, bandwidth, turn-on and supply current

* ==============================================================================
* Two copies of the op-amp. Copy A sits in the fine phase with a DC-only
* feedback path for the gain sweep and the open-loop AC run. Copy T is clocked
* through two fine phases in a capacitive loop for turn-on and current.
* ==============================================================================

.include bench/include/opamp_fixture.sp

* ------------------------------------------------------------------------------
* Copy T: two fine phases at 20 MS/s
* ------------------------------------------------------------------------------

VDDT     vddt   0      {vdd}
RDDT     vddt   AVDDT  2
IBT      AVDDB  IBIAST 50u
XBT      AVDDB  0      IBIAST VBPT   lysca_bias

* FINE from tick 10 to 15.5, CLSA from 10.5 to 15.5, 100 ps edges
VFT      ft     0      pulse(0 {vdd} 5n 100p 100p 17.0875n 50n)
RFT      ft     FINET  50
VFBT     fbt    0      pulse({vdd} 0 5n 100p 100p 17.0875n 50n)
RFBT     fbt    FINEBT 50
VCT      ct     0      pulse(0 {vdd} 6.5625n 100p 100p 15.525n 50n)
RCT      ct     CLSAT  50
VCBT     cbt    0      pulse({vdd} 0 6.5625n 100p 100p 15.525n 50n)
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
dc VSW -0.9 0.9 0.02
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
* the time step down. The run stops before FINE falls a second time, which
* no figure needs: ngspice stops at that edge with the timestep too small.
alter CACP = 1f
alter CACN = 1f
tran 10p 72n
let iop = -i(VDDT)
let vsup = v(AVDDT)
let fine = v(FINET)
let vcmo = (v(OUTPT) + v(OUTNT)) / 2
let vcm = v(VCM)
wrdata opamp_tran.txt iop vsup fine vcmo vcm
.endc

.end
