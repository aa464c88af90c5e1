* Lysca gain: nine levels around three decision centres

.include bench/include/stage_fixture.sp
.include bench/include/sequencer_cosim.sp
.param reset_release=10n

XSEQ DVDD 0 CLK RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

VAVDD AVDD_SRC 0 {vdd}

* input staircase through 50 ohm (lines from scripts/staircase.py gain)
VVINP VINP_SRC 0 PWL(0.000n 0.760000 40.500n 0.760000 40.600n 0.760000 90.500n 0.760000
+ 90.600n 0.760000 140.500n 0.760000 140.600n 0.775000 190.500n 0.775000
+ 190.600n 0.790000 240.500n 0.790000 240.600n 0.885000 290.500n 0.885000
+ 290.600n 0.900000 340.500n 0.900000 340.600n 0.915000 390.500n 0.915000
+ 390.600n 1.010000 440.500n 1.010000 440.600n 1.025000 490.500n 1.025000
+ 490.600n 1.040000
+ )
VVINN VINN_SRC 0 PWL(0.000n 1.040000 40.500n 1.040000 40.600n 1.040000 90.500n 1.040000
+ 90.600n 1.040000 140.500n 1.040000 140.600n 1.025000 190.500n 1.025000
+ 190.600n 1.010000 240.500n 1.010000 240.600n 0.915000 290.500n 0.915000
+ 290.600n 0.900000 340.500n 0.900000 340.600n 0.885000 390.500n 0.885000
+ 390.600n 0.790000 440.500n 0.790000 440.600n 0.775000 490.500n 0.775000
+ 490.600n 0.760000
+ )
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

* ==============================================================================
* Run
* ==============================================================================

.options klu
.tran 100p 575n

.control
set num_threads=1
save v(xdut.phi1e) v(phi2e) v(xdut.phi2) v(xdut.clsa) v(xdut.strobe) v(xdut.ramp)
+ v(xdut.xm.stop) v(vinp) v(vinn) v(outp) v(outn) v(xdut.xm.xc.xp) v(xdut.xm.xc.xn) v(vcm)
+ v(vrefp) v(vrefn) v(xdut.xm.vxp) v(xdut.xm.vxn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vavdd) i(vvrefp) i(vvrefn)
+ i(vlrefp) i(vlrefn) i(vvcm) v(avdd_src)
run

set wr_singlescale
set wr_vecnames
wrdata gain.txt v(xdut.phi1e) v(phi2e) v(xdut.phi2) v(xdut.clsa)
+ v(xdut.strobe) v(xdut.ramp) v(xdut.xm.stop) v(vinp) v(vinn) v(outp) v(outn)
+ v(xdut.xm.xc.xp) v(xdut.xm.xc.xn) v(vcm) v(vrefp) v(vrefn)
+ v(xdut.xm.vxp) v(xdut.xm.vxn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

.endc

.end
