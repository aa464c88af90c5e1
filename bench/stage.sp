* Lysca stage: 33-level staircase, one conversion per level

.include bench/include/stage_fixture.sp
.include bench/include/sequencer_cosim.sp
.param reset_release=10n

XSEQ DVDD 0 CLK RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

VAVDD AVDD_SRC 0 {vdd}

* input staircase through 50 ohm (lines from scripts/staircase.py stage)
VVINP VINP_SRC 0 PWL(0.000n 0.655000 40.500n 0.655000 40.600n 0.655000 90.500n 0.655000
+ 90.600n 0.655000 140.500n 0.655000 140.600n 0.670313 190.500n 0.670313
+ 190.600n 0.685625 240.500n 0.685625 240.600n 0.700937 290.500n 0.700937
+ 290.600n 0.716250 340.500n 0.716250 340.600n 0.731563 390.500n 0.731563
+ 390.600n 0.746875 440.500n 0.746875 440.600n 0.762188 490.500n 0.762188
+ 490.600n 0.777500 540.500n 0.777500 540.600n 0.792813 590.500n 0.792813
+ 590.600n 0.808125 640.500n 0.808125 640.600n 0.823438 690.500n 0.823438
+ 690.600n 0.838750 740.500n 0.838750 740.600n 0.854063 790.500n 0.854063
+ 790.600n 0.869375 840.500n 0.869375 840.600n 0.884688 890.500n 0.884688
+ 890.600n 0.900000 940.500n 0.900000 940.600n 0.915312 990.500n 0.915312
+ 990.600n 0.930625 1040.500n 0.930625 1040.600n 0.945938 1090.500n 0.945938
+ 1090.600n 0.961250 1140.500n 0.961250 1140.600n 0.976562 1190.500n 0.976562
+ 1190.600n 0.991875 1240.500n 0.991875 1240.600n 1.007188 1290.500n 1.007188
+ 1290.600n 1.022500 1340.500n 1.022500 1340.600n 1.037813 1390.500n 1.037813
+ 1390.600n 1.053125 1440.500n 1.053125 1440.600n 1.068437 1490.500n 1.068437
+ 1490.600n 1.083750 1540.500n 1.083750 1540.600n 1.099063 1590.500n 1.099063
+ 1590.600n 1.114375 1640.500n 1.114375 1640.600n 1.129687 1690.500n 1.129687
+ 1690.600n 1.145000
+ )
VVINN VINN_SRC 0 PWL(0.000n 1.145000 40.500n 1.145000 40.600n 1.145000 90.500n 1.145000
+ 90.600n 1.145000 140.500n 1.145000 140.600n 1.129687 190.500n 1.129687
+ 190.600n 1.114375 240.500n 1.114375 240.600n 1.099063 290.500n 1.099063
+ 290.600n 1.083750 340.500n 1.083750 340.600n 1.068437 390.500n 1.068437
+ 390.600n 1.053125 440.500n 1.053125 440.600n 1.037813 490.500n 1.037813
+ 490.600n 1.022500 540.500n 1.022500 540.600n 1.007188 590.500n 1.007188
+ 590.600n 0.991875 640.500n 0.991875 640.600n 0.976562 690.500n 0.976562
+ 690.600n 0.961250 740.500n 0.961250 740.600n 0.945937 790.500n 0.945937
+ 790.600n 0.930625 840.500n 0.930625 840.600n 0.915312 890.500n 0.915312
+ 890.600n 0.900000 940.500n 0.900000 940.600n 0.884688 990.500n 0.884688
+ 990.600n 0.869375 1040.500n 0.869375 1040.600n 0.854062 1090.500n 0.854062
+ 1090.600n 0.838750 1140.500n 0.838750 1140.600n 0.823438 1190.500n 0.823438
+ 1190.600n 0.808125 1240.500n 0.808125 1240.600n 0.792813 1290.500n 0.792813
+ 1290.600n 0.777500 1340.500n 0.777500 1340.600n 0.762188 1390.500n 0.762188
+ 1390.600n 0.746875 1440.500n 0.746875 1440.600n 0.731563 1490.500n 0.731563
+ 1490.600n 0.716250 1540.500n 0.716250 1540.600n 0.700937 1590.500n 0.700937
+ 1590.600n 0.685625 1640.500n 0.685625 1640.600n 0.670313 1690.500n 0.670313
+ 1690.600n 0.655000
+ )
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
wrdata stage.txt v(xdut.phi1e) v(phi2e) v(xdut.phi2) v(xdut.clsa)
+ v(xdut.strobe) v(xdut.ramp) v(xdut.xm.stop) v(vinp) v(vinn) v(outp) v(outn)
+ v(xdut.xm.xc.xp) v(xdut.xm.xc.xn) v(vcm) v(vrefp) v(vrefn)
+ v(xdut.xm.vxp) v(xdut.xm.vxn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)

* analog power over the 33 measured conversions, bias input included in AVDD
meas tran avdd_volts avg v(avdd_src) from=112.5n to=1762.5n
meas tran avdd_current avg i(vavdd) from=112.5n to=1762.5n
meas tran vrefp_current avg i(vvrefp) from=112.5n to=1762.5n
meas tran vrefn_current avg i(vvrefn) from=112.5n to=1762.5n
meas tran lrefp_current avg i(vlrefp) from=112.5n to=1762.5n
meas tran lrefn_current avg i(vlrefn) from=112.5n to=1762.5n
meas tran vcm_current avg i(vvcm) from=112.5n to=1762.5n
let analog = -1e3 * (avdd_current * avdd_volts + vrefp_current * 1.15 + vrefn_current * 0.65 + lrefp_current * 1.15 + lrefn_current * 0.65 + vcm_current * 0.9)
echo "analog_power_mw = $&analog"
.endc

.end
