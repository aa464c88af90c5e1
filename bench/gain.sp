* Lysca gain: six levels around three decision centres, decisions from the deck

.include bench/include/mdac_fixture.sp
.include bench/include/sequencer_cosim.sp
.param reset_release=10n

XSEQ DVDD 0 RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

VAVDD AVDD_SRC 0 {vdd}

* input and decisions (lines from scripts/staircase.py gain)
VVINP VINP_SRC 0 PWL(0.000n 0.760000 40.500n 0.760000 40.600n 0.760000 90.500n 0.760000
+ 90.600n 0.760000 140.500n 0.760000 140.600n 0.790000 190.500n 0.790000
+ 190.600n 0.885000 240.500n 0.885000 240.600n 0.915000 290.500n 0.915000
+ 290.600n 1.010000 340.500n 1.010000 340.600n 1.040000
+ )
VVINN VINN_SRC 0 PWL(0.000n 1.040000 40.500n 1.040000 40.600n 1.040000 90.500n 1.040000
+ 90.600n 1.040000 140.500n 1.040000 140.600n 1.010000 190.500n 1.010000
+ 190.600n 0.915000 240.500n 0.915000 240.600n 0.885000 290.500n 0.885000
+ 290.600n 0.790000 340.500n 0.790000 340.600n 0.760000
+ )
VD0 D0_SRC 0 PWL(0.000n {vdd} 82.800n {vdd} 82.900n {vdd} 132.800n {vdd}
+ 132.900n {vdd} 182.800n {vdd} 182.900n {vdd} 232.800n {vdd}
+ 232.900n {vdd} 282.800n {vdd} 282.900n {vdd} 332.800n {vdd}
+ 332.900n {vdd} 382.800n {vdd} 382.900n {vdd}
+ )
VD1 D1_SRC 0 PWL(0.000n 0 82.800n 0 82.900n 0 132.800n 0
+ 132.900n 0 182.800n 0 182.900n 0 232.800n 0
+ 232.900n {vdd} 282.800n {vdd} 282.900n {vdd} 332.800n {vdd}
+ 332.900n {vdd} 382.800n {vdd} 382.900n {vdd}
+ )
VD2 D2_SRC 0 PWL(0.000n 0 82.800n 0 82.900n 0 132.800n 0
+ 132.900n 0 182.800n 0 182.900n 0 232.800n 0
+ 232.900n {vdd} 282.800n {vdd} 282.900n {vdd} 332.800n {vdd}
+ 332.900n {vdd} 382.800n {vdd} 382.900n {vdd}
+ )
VD3 D3_SRC 0 PWL(0.000n 0 82.800n 0 82.900n 0 132.800n 0
+ 132.900n 0 182.800n 0 182.900n 0 232.800n 0
+ 232.900n 0 282.800n 0 282.900n 0 332.800n 0
+ 332.900n {vdd} 382.800n {vdd} 382.900n {vdd}
+ )
VD4 D4_SRC 0 PWL(0.000n 0 82.800n 0 82.900n 0 132.800n 0
+ 132.900n 0 182.800n 0 182.900n 0 232.800n 0
+ 232.900n 0 282.800n 0 282.900n 0 332.800n 0
+ 332.900n {vdd} 382.800n {vdd} 382.900n {vdd}
+ )
VD5 D5_SRC 0 PWL(0.000n 0 82.800n 0 82.900n 0 132.800n 0
+ 132.900n 0 182.800n 0 182.900n 0 232.800n 0
+ 232.900n 0 282.800n 0 282.900n 0 332.800n 0
+ 332.900n 0 382.800n 0 382.900n 0
+ )
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

* ==============================================================================
* Run
* ==============================================================================

* 200 ps largest step, 0.1 mV from a run at reltol 1e-4 (design note 2.6)
.tran 100p 415n 0 200p
.include bench/include/residue_run.sp

.end
