* Lysca start-up: AVDD ramped from zero with the sequencer in reset

.include bench/include/mdac_fixture.sp
.include bench/include/sequencer_cosim.sp
* RST_N rises 0.2 us after AVDD is up, once the references have settled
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

* last time before the reset release that a reference still moves faster
* than 0.1 V/us, counted from AVDD reaching its final value; the window ends
* 1 ns early so that the release edge itself is not counted
let settled = 200n
let away = (abs(deriv(v(ibias))) gt 1e5) * (time lt 399n) * time
if vecmax(away) > settled
  let settled = vecmax(away)
end
let away = (abs(deriv(v(xdut.vbp))) gt 1e5) * (time lt 399n) * time
if vecmax(away) > settled
  let settled = vecmax(away)
end
let away = (abs(deriv(v(xdut.xm.xo_vbn))) gt 1e5) * (time lt 399n) * time
if vecmax(away) > settled
  let settled = vecmax(away)
end
let away = (abs(deriv(v(xdut.xm.xo_vcasn))) gt 1e5) * (time lt 399n) * time
if vecmax(away) > settled
  let settled = vecmax(away)
end
let away = (abs(deriv(v(xdut.xm.xo_vcasp))) gt 1e5) * (time lt 399n) * time
if vecmax(away) > settled
  let settled = vecmax(away)
end
let away = (abs(deriv(v(xdut.xm.xo_vbcm))) gt 1e5) * (time lt 399n) * time
if vecmax(away) > settled
  let settled = vecmax(away)
end
let settle_ns = 1e9 * (settled - 200n)
echo "ref_settle_ns = $&settle_ns"
.endc

.end
