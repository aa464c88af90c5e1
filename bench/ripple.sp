* Lysca ripple: fixed input, 20 mV pp at 3.1 MHz on AVDD

.include bench/include/stage_fixture.sp
.include bench/include/sequencer_cosim.sp
.param reset_release=10n

XSEQ DVDD 0 CLK RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

VAVDD AVDD_SRC 0 SIN({vdd} 10m 3.1meg 112.5n)

* input 125 mV, mid-way between the thresholds of D = +1
VVINP VINP_SRC 0 DC 0.9625
VVINN VINN_SRC 0 DC 0.8375
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

* ==============================================================================
* Run
* ==============================================================================

.options klu
.tran 100p 1775n

.control
set num_threads=1
save v(xdut.phi1e) v(phi2e) v(xdut.phi2) v(xdut.clsa) v(xdut.strobe) v(xdut.ramp)
+ v(xdut.xm.stop) v(vinp) v(vinn) v(outp) v(outn) v(xdut.xm.xc.xp) v(xdut.xm.xc.xn) v(vcm)
+ v(vrefp) v(vrefn) v(xdut.xm.vxp) v(xdut.xm.vxn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) i(vavdd) i(vvrefp) i(vvrefn)
+ i(vlrefp) i(vlrefn) i(vvcm) v(avdd_src)
run

set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(xdut.phi1e) v(phi2e) v(xdut.phi2) v(xdut.clsa)
+ v(xdut.strobe) v(xdut.ramp) v(xdut.xm.stop) v(vinp) v(vinn) v(outp) v(outn)
+ v(xdut.xm.xc.xp) v(xdut.xm.xc.xn) v(vcm) v(vrefp) v(vrefn)
+ v(xdut.xm.vxp) v(xdut.xm.vxn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

.endc

.end
