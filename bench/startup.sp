* Lysca start-up: AVDD ramped from zero with the sequencer in reset

.include bench/include/stage_fixture.sp
.include bench/include/sequencer_cosim.sp
* RST_N stays low for 1 us after AVDD is up, because the op-amp's cascode and
* CMFB references (2 pF each on 5 uA) need about 0.5 us to settle
.param reset_release=1200n

XSEQ DVDD 0 CLK RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

* 200 ns ramp, far quicker than a board supply, to keep the run short
VAVDD AVDD_SRC 0 PWL(0 0 200n {vdd})

* input 125 mV, mid-way between the thresholds of D = +1
VVINP VINP_SRC 0 DC 0.9625
VVINN VINN_SRC 0 DC 0.8375
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

.tran 100p 1380n

.control
set num_threads=1
save v(phi2e) v(xdut.xm.ampp) v(xdut.xm.ampn) v(vcm)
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
.endc

.end
