* Lysca stage: 33-level staircase, one conversion per level

.include bench/include/stage_fixture.sp
.include bench/include/sequencer_cosim.sp
.param reset_release=10n

XSEQ DVDD 0 RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

VAVDD AVDD_SRC 0 {vdd}

* input staircase through 50 ohm (lines from scripts/staircase.py stage)
VVINP VINP_SRC 0 PWL(0.000n 0.650000 40.500n 0.650000 40.600n 0.650000 90.500n 0.650000
+ 90.600n 0.650000 140.500n 0.650000 140.600n 0.675000 190.500n 0.675000
+ 190.600n 0.690000 240.500n 0.690000 240.600n 0.705000 290.500n 0.705000
+ 290.600n 0.720000 340.500n 0.720000 340.600n 0.735000 390.500n 0.735000
+ 390.600n 0.750000 440.500n 0.750000 440.600n 0.765000 490.500n 0.765000
+ 490.600n 0.780000 540.500n 0.780000 540.600n 0.795000 590.500n 0.795000
+ 590.600n 0.810000 640.500n 0.810000 640.600n 0.825000 690.500n 0.825000
+ 690.600n 0.840000 740.500n 0.840000 740.600n 0.855000 790.500n 0.855000
+ 790.600n 0.870000 840.500n 0.870000 840.600n 0.885000 890.500n 0.885000
+ 890.600n 0.900000 940.500n 0.900000 940.600n 0.915000 990.500n 0.915000
+ 990.600n 0.930000 1040.500n 0.930000 1040.600n 0.945000 1090.500n 0.945000
+ 1090.600n 0.960000 1140.500n 0.960000 1140.600n 0.975000 1190.500n 0.975000
+ 1190.600n 0.990000 1240.500n 0.990000 1240.600n 1.005000 1290.500n 1.005000
+ 1290.600n 1.020000 1340.500n 1.020000 1340.600n 1.035000 1390.500n 1.035000
+ 1390.600n 1.050000 1440.500n 1.050000 1440.600n 1.065000 1490.500n 1.065000
+ 1490.600n 1.080000 1540.500n 1.080000 1540.600n 1.095000 1590.500n 1.095000
+ 1590.600n 1.110000 1640.500n 1.110000 1640.600n 1.125000 1690.500n 1.125000
+ 1690.600n 1.150000
+ )
VVINN VINN_SRC 0 PWL(0.000n 1.150000 40.500n 1.150000 40.600n 1.150000 90.500n 1.150000
+ 90.600n 1.150000 140.500n 1.150000 140.600n 1.125000 190.500n 1.125000
+ 190.600n 1.110000 240.500n 1.110000 240.600n 1.095000 290.500n 1.095000
+ 290.600n 1.080000 340.500n 1.080000 340.600n 1.065000 390.500n 1.065000
+ 390.600n 1.050000 440.500n 1.050000 440.600n 1.035000 490.500n 1.035000
+ 490.600n 1.020000 540.500n 1.020000 540.600n 1.005000 590.500n 1.005000
+ 590.600n 0.990000 640.500n 0.990000 640.600n 0.975000 690.500n 0.975000
+ 690.600n 0.960000 740.500n 0.960000 740.600n 0.945000 790.500n 0.945000
+ 790.600n 0.930000 840.500n 0.930000 840.600n 0.915000 890.500n 0.915000
+ 890.600n 0.900000 940.500n 0.900000 940.600n 0.885000 990.500n 0.885000
+ 990.600n 0.870000 1040.500n 0.870000 1040.600n 0.855000 1090.500n 0.855000
+ 1090.600n 0.840000 1140.500n 0.840000 1140.600n 0.825000 1190.500n 0.825000
+ 1190.600n 0.810000 1240.500n 0.810000 1240.600n 0.795000 1290.500n 0.795000
+ 1290.600n 0.780000 1340.500n 0.780000 1340.600n 0.765000 1390.500n 0.765000
+ 1390.600n 0.750000 1440.500n 0.750000 1440.600n 0.735000 1490.500n 0.735000
+ 1490.600n 0.720000 1540.500n 0.720000 1540.600n 0.705000 1590.500n 0.705000
+ 1590.600n 0.690000 1640.500n 0.690000 1640.600n 0.675000 1690.500n 0.675000
+ 1690.600n 0.650000
+ )
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

* ==============================================================================
* Run
* ==============================================================================

* 200 ps largest step, 0.1 mV from a run at reltol 1e-4 (design note 2.6)
.tran 100p 1775n 0 200p
.include bench/include/residue_run.sp

* analog power over the 33 measured conversions, bias input included in AVDD
.control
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
