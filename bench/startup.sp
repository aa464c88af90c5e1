* Lysca start-up: AVDD ramped from zero with the sequencer in reset

.include bench/include/mdac_fixture.sp
.include bench/include/sequencer_cosim.sp
* RST_N rises 0.2 us after AVDD is up; the references settle well before
.param reset_release=400n

XSEQ DVDD 0 RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

* 200 ns ramp, far quicker than a board supply, to keep the run short
VAVDD AVDD_SRC 0 PWL(0 0 200n {vdd})

* input 125 mV, mid-way between the thresholds of D = +1
VVINP VINP_SRC 0 DC 0.9625
VVINN VINN_SRC 0 DC 0.8375
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

* decisions of D = +1, which rise with AVDD; the comparators hold no bias that
* could fail to start, so the sub-ADC is left out
VD0 D0_SRC 0 PWL(0 0 200n {vdd})
VD1 D1_SRC 0 PWL(0 0 200n {vdd})
VD2 D2_SRC 0 PWL(0 0 200n {vdd})
VD3 D3_SRC 0 PWL(0 0 200n {vdd})
VD4 D4_SRC 0 0
VD5 D5_SRC 0 0

* 200 ps largest step, 0.1 mV from a run at reltol 1e-4 (design note 2.6)
.tran 100p 580n 0 200p

.control
set num_threads=1
save v(phi2e) v(xdut.xm.ampp) v(xdut.xm.ampn) v(vcm) v(ibias) v(xdut.vbp)
+ v(xdut.xm.xo_vbn) v(xdut.xm.xo_vcasn) v(xdut.xm.xo_vcasp) v(xdut.xm.xo_vbcm)
+ v(xdut.xm.xo_cmc)
run
let cm = (v(xdut.xm.ampp) + v(xdut.xm.ampn)) / 2 - v(vcm)

* op-amp output common mode at the end of the first three fine phases
meas tran cm_first find cm when v(phi2e)=0.9 fall=1
meas tran cm_second find cm when v(phi2e)=0.9 fall=2
meas tran cm_third find cm when v(phi2e)=0.9 fall=3
let worst = abs(cm_first)
if abs(cm_second) > worst
  let worst = abs(cm_second)
end
if abs(cm_third) > worst
  let worst = abs(cm_third)
end
let worst = 1e3 * worst
echo "cm_error_mv = $&worst"

* Bias settling: the last time, counted from AVDD reaching its final value,
* that a node lies more than 1 mV from its level at the reset release. The
* window ends at the release (400 ns) because the op-amp's own switching
* moves these nodes afterwards. CMC is a bias only while CLSA is low.
meas tran ibias_final find v(ibias) at=400n
let away = (abs(v(ibias) - ibias_final) gt 1m) * (time gt 200n) * (time lt 400n) * abs(time - 200n)
let ibias_settle_ns = 1e9 * vecmax(away)
echo "ibias_settle_ns = $&ibias_settle_ns"

meas tran vbp_final find v(xdut.vbp) at=400n
let away = (abs(v(xdut.vbp) - vbp_final) gt 1m) * (time gt 200n) * (time lt 400n) * abs(time - 200n)
let vbp_settle_ns = 1e9 * vecmax(away)
echo "vbp_settle_ns = $&vbp_settle_ns"

meas tran vbn_final find v(xdut.xm.xo_vbn) at=400n
let away = (abs(v(xdut.xm.xo_vbn) - vbn_final) gt 1m) * (time gt 200n) * (time lt 400n) * abs(time - 200n)
let vbn_settle_ns = 1e9 * vecmax(away)
echo "vbn_settle_ns = $&vbn_settle_ns"

meas tran vcasn_final find v(xdut.xm.xo_vcasn) at=400n
let away = (abs(v(xdut.xm.xo_vcasn) - vcasn_final) gt 1m) * (time gt 200n) * (time lt 400n) * abs(time - 200n)
let vcasn_settle_ns = 1e9 * vecmax(away)
echo "vcasn_settle_ns = $&vcasn_settle_ns"

meas tran vcasp_final find v(xdut.xm.xo_vcasp) at=400n
let away = (abs(v(xdut.xm.xo_vcasp) - vcasp_final) gt 1m) * (time gt 200n) * (time lt 400n) * abs(time - 200n)
let vcasp_settle_ns = 1e9 * vecmax(away)
echo "vcasp_settle_ns = $&vcasp_settle_ns"

meas tran vbcm_final find v(xdut.xm.xo_vbcm) at=400n
let away = (abs(v(xdut.xm.xo_vbcm) - vbcm_final) gt 1m) * (time gt 200n) * (time lt 400n) * abs(time - 200n)
let vbcm_settle_ns = 1e9 * vecmax(away)
echo "vbcm_settle_ns = $&vbcm_settle_ns"

meas tran cmc_final find v(xdut.xm.xo_cmc) at=400n
let away = (abs(v(xdut.xm.xo_cmc) - cmc_final) gt 1m) * (time gt 200n) * (time lt 400n) * abs(time - 200n)
let cmc_settle_ns = 1e9 * vecmax(away)
echo "cmc_settle_ns = $&cmc_settle_ns"
.endc

.end
