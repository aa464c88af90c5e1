* ==============================================================================
* opamp_fixture.sp : op-amp in the fine phase with unity feedback at DC
* ==============================================================================
* Copy A of the op-amp benches. A deck that includes this sweeps VSW for the
* gain and drives VACP and VACN for the open-loop response.

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------

VDDB     vddb   0      {vdd}
RDDB     vddb   AVDDB  2
VDDA     vdda   0      {vdd}
RDDA     vdda   AVDDA  2

VCMS     vcms   0      0.9
RCM      vcms   VCM    20

* each copy has its own bias block on the bias supply; the block's own file is
* read here for configurations that do not list it
.include spice/lysca_bias.spice
IBA      AVDDB  IBIASA 50u
XBA      AVDDB  0      IBIASA VBPA   lysca_bias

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
