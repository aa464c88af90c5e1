* Lysca noise: sampling and fine-phase configurations from .noise

* ==============================================================================
* ngspice has no periodic noise analysis, so each phase is frozen and its
* noise integrated as if it lasted; the total is an estimate. Copy S samples
* (PHI1 and PHI1E high). Its output is the charge that PHI1E traps on the VX
* islands, on the sampling units and on VX's own capacitance, over the
* capacitance that samples the input. Copy H holds (PHI1E low) and gives the
* divider r from the input to VX, the sampling capacitance over the island's,
* so that the charge over the sampling capacitance is v(VX) / r less the
* bottom plates' mean. Copy F is the fine phase at mid-code and its output is
* OUTP - OUTN, which the next stage samples. The input sources and the DC-only
* fixtures are noiseless: the signal source's noise is not the stage's, and the
* fixtures only stand for stored charge.
* ==============================================================================

.option sparse

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

VDD      vdd    0      {vdd}
RDD      vdd    AVDD   2
IB       AVDD   IBIAS  50u
XB       AVDD   0      IBIAS  VBP    lysca_bias

VHI      hi     0      {vdd}
VLO      lo     0      0

* ------------------------------------------------------------------------------
* Copy S: sampling phase
* ------------------------------------------------------------------------------

VCMSS    vcmss  0      0.9
RCMS     vcmss  VCMS   20
VRPSS    vrpss  0      1.15
RRPS     vrpss  VREFPS 20
VRNSS    vrnss  0      0.65
RRNS     vrnss  VREFNS 20
VIPSS    vipss  0      dc 0.9 ac 1
RIPS     vipss  VINPS  50 noisy=0
VINSS    vinss  0      0.9
RINS     vinss  VINNS  50 noisy=0

RP1S     hi     PHI1S  50
RP1BS    lo     PHI1BS 50
RP1ES    hi     PHI1ES 50
RP1EBS   lo     PHI1EBS 50
RP2S     lo     PHI2S  50
RP2BS    hi     PHI2BS 50

XSS      AVDD   0      VINPS  VINNS  VCMS   VREFPS VREFNS VXPS   VXNS   OUTPS  OUTNS
+        PHI1S  PHI1BS PHI1ES PHI1EBS PHI2S PHI2BS lo     lo     lo     lo     lo     lo
+        lysca_sampler
* op-amp and detector off, as gate loads on VX
XOS      AVDD   0      VXNS   VXPS   AMPPS  AMPNS  VCMS   IBIAS  VBP    lo     hi
+        lo     hi     lysca_opamp
XZS      AVDD   0      VXPS   VXNS   IBIAS  lo     hi     STOPS  lysca_zcd
RDOPS    OUTPS  VCMS   1G noisy=0
RDONS    OUTNS  VCMS   1G noisy=0

* island charge over the sampling capacitance, differential and negated;
* VRI holds 1/r from the AC run of copy H
VRI      rinv   0      0
BQS      qs     0      V = (v(xss.bp0) + v(xss.bp1) + v(xss.bp2) + v(xss.bp3)
+                          + v(xss.bp4) + v(xss.bp5) + v(xss.bp6) + v(xss.bp7)) / 8
+                         - (v(xss.bn0) + v(xss.bn1) + v(xss.bn2) + v(xss.bn3)
+                          + v(xss.bn4) + v(xss.bn5) + v(xss.bn6) + v(xss.bn7)) / 8
+                         - (v(VXPS) - v(VXNS)) * v(rinv)

* ------------------------------------------------------------------------------
* Copy H: VX islands held, inputs tracking
* ------------------------------------------------------------------------------

VCMHS    vcmhs  0      0.9
RCMH     vcmhs  VCMH   20
VRPHS    vrphs  0      1.15
RRPH     vrphs  VREFPH 20
VRNHS    vrnhs  0      0.65
RRNH     vrnhs  VREFNH 20
VIPHS    viphs  0      dc 0.9 ac 0.5
RIPH     viphs  VINPH  50 noisy=0
VINHS    vinhs  0      dc 0.9 ac -0.5
RINH     vinhs  VINNH  50 noisy=0

RP1H     hi     PHI1H  50
RP1BH    lo     PHI1BH 50
RP1EH    lo     PHI1EH 50
RP1EBH   hi     PHI1EBH 50
RP2H     lo     PHI2H  50
RP2BH    hi     PHI2BH 50

XSH      AVDD   0      VINPH  VINNH  VCMH   VREFPH VREFNH VXPH   VXNH   OUTPH  OUTNH
+        PHI1H  PHI1BH PHI1EH PHI1EBH PHI2H PHI2BH lo     lo     lo     lo     lo     lo
+        lysca_sampler
* loads on VX as in copy S
XOH      AVDD   0      VXNH   VXPH   AMPPH  AMPNH  VCMH   IBIAS  VBP    lo     hi
+        lo     hi     lysca_opamp
XZH      AVDD   0      VXPH   VXNH   IBIAS  lo     hi     STOPH  lysca_zcd
RDOPH    OUTPH  VCMH   1G noisy=0
RDONH    OUTNH  VCMH   1G noisy=0
RDXPH    VXPH   VCMH   1G noisy=0
RDXNH    VXNH   VCMH   1G noisy=0

* ------------------------------------------------------------------------------
* Copy F: fine phase at mid-code
* ------------------------------------------------------------------------------

VCMFS    vcmfs  0      0.9
RCMF     vcmfs  VCMF   20
VRPFS    vrpfs  0      1.15
RRPF     vrpfs  VREFPF 20
VRNFS    vrnfs  0      0.65
RRNF     vrnfs  VREFNF 20
VIPFS    vipfs  0      dc 0.9 ac 1
RIPF     vipfs  VINPF  50 noisy=0
VINFS    vinfs  0      0.9
RINF     vinfs  VINNF  50 noisy=0

RP1F     lo     PHI1F  50
RP1BF    hi     PHI1BF 50
RP1EF    lo     PHI1EF 50
RP1EBF   hi     PHI1EBF 50
RP2F     hi     PHI2F  50
RP2BF    lo     PHI2BF 50
RFIF     hi     FINEF  50
RFIBF    lo     FINEBF 50
RCLF     hi     CLSAF  50
RCLBF    lo     CLSABF 50

XSF      AVDD   0      VINPF  VINNF  VCMF   VREFPF VREFNF VXPF   VXNF   OUTPF  OUTNF
+        PHI1F  PHI1BF PHI1EF PHI1EBF PHI2F PHI2BF hi     hi     hi     lo     lo     lo
+        lysca_sampler
XCF      AVDD   0      OUTPF  OUTNF  AMPPF  AMPNF  VCMF   lo     hi     CLSAF  CLSABF
+        lo     hi     lysca_cls
XOF      AVDD   0      VXNF   VXPF   AMPPF  AMPNF  VCMF   IBIAS  VBP    FINEF  FINEBF
+        CLSAF  CLSABF lysca_opamp
XZF      AVDD   0      VXPF   VXNF   IBIAS  lo     hi     STOPF  lysca_zcd
XRPF     AVDD   0      OUTPF  IBIAS  VBP    lo     hi     STOPF  lysca_ramp_p
XRNF     AVDD   0      OUTNF  IBIAS  VBP    lo     hi     STOPF  lysca_ramp_n

* estimated wiring on OUT
CWPF     OUTPF  0      0.2p
CWNF     OUTNF  0      0.2p

* next stage, 0.5 pF a side with its bottom-plate switch closed
XNPF     OUTPF  NSPF   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XNNF     OUTNF  NSNF   sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XNSPN    NSPF   hi     VCMF   0      sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNSPP    NSPF   lo     VCMF   AVDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNSNN    NSNF   hi     VCMF   0      sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNSNP    NSNF   lo     VCMF   AVDD   sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* charge-holding nodes get their DC levels as in the loop bench
RDXPF    AMPPF  VXPF   1G noisy=0
RDXNF    AMPNF  VXNF   1G noisy=0
RDOPF    OUTPF  VCMF   1G noisy=0
RDONF    OUTNF  VCMF   1G noisy=0
BCMF     cmdf   0      V = v(xof.vbcm) + 0.7 * ((v(AMPPF) + v(AMPNF)) / 2 - v(VCMF))
RDCMF    cmdf   xof.cmc 1G noisy=0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* 1 MHz, where the input switches and the 1G fixtures are negligible
ac lin 1 1meg 1meg
let island_ratio = real(v(VXPH, VXNH) / v(VINPH, VINNH))
wrdata noise_ratio.txt island_ratio
let island_ratio_inverse = 1 / island_ratio
alter vri dc = island_ratio_inverse

noise v(qs) VIPSS dec 20 1k 100G
setplot noise1
wrdata noise_sample.txt onoise_spectrum

noise v(OUTPF, OUTNF) VIPFS dec 20 1k 100G
setplot noise3
wrdata noise_fine.txt onoise_spectrum
.endc

.end
