* Lysca memory: one level after itself and after opposite full-scale levels

.include bench/include/mdac_fixture.sp
.include bench/include/sequencer_cosim.sp
.param reset_release=10n

XSEQ DVDD 0 RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

VAVDD AVDD_SRC 0 {vdd}

* input and decisions (lines from scripts/staircase.py memory)
VVINP VINP_SRC 0 PWL(0.000n 0.915000 40.500n 0.915000 40.600n 0.915000 90.500n 0.915000
+ 90.600n 0.915000 140.500n 0.915000 140.600n 1.150000 190.500n 1.150000
+ 190.600n 0.915000 240.500n 0.915000 240.600n 0.650000 290.500n 0.650000
+ 290.600n 0.915000 340.500n 0.915000 340.600n 0.915000
+ )
VVINN VINN_SRC 0 PWL(0.000n 0.885000 40.500n 0.885000 40.600n 0.885000 90.500n 0.885000
+ 90.600n 0.885000 140.500n 0.885000 140.600n 0.650000 190.500n 0.650000
+ 190.600n 0.885000 240.500n 0.885000 240.600n 1.150000 290.500n 1.150000
+ 290.600n 0.885000 340.500n 0.885000 340.600n 0.885000
+ )
VD0 D0_SRC 0 PWL(0.000n {vdd} 82.800n {vdd} 82.900n {vdd} 132.800n {vdd}
+ 132.900n {vdd} 182.800n {vdd} 182.900n {vdd} 232.800n {vdd}
+ 232.900n {vdd} 282.800n {vdd} 282.900n 0 332.800n 0
+ 332.900n {vdd} 382.800n {vdd} 382.900n {vdd}
+ )
VD1 D1_SRC 0 PWL(0.000n {vdd} 82.800n {vdd} 82.900n {vdd} 132.800n {vdd}
+ 132.900n {vdd} 182.800n {vdd} 182.900n {vdd} 232.800n {vdd}
+ 232.900n {vdd} 282.800n {vdd} 282.900n 0 332.800n 0
+ 332.900n {vdd} 382.800n {vdd} 382.900n {vdd}
+ )
VD2 D2_SRC 0 PWL(0.000n {vdd} 82.800n {vdd} 82.900n {vdd} 132.800n {vdd}
+ 132.900n {vdd} 182.800n {vdd} 182.900n {vdd} 232.800n {vdd}
+ 232.900n {vdd} 282.800n {vdd} 282.900n 0 332.800n 0
+ 332.900n {vdd} 382.800n {vdd} 382.900n {vdd}
+ )
VD3 D3_SRC 0 PWL(0.000n 0 82.800n 0 82.900n 0 132.800n 0
+ 132.900n 0 182.800n 0 182.900n {vdd} 232.800n {vdd}
+ 232.900n 0 282.800n 0 282.900n 0 332.800n 0
+ 332.900n 0 382.800n 0 382.900n 0
+ )
VD4 D4_SRC 0 PWL(0.000n 0 82.800n 0 82.900n 0 132.800n 0
+ 132.900n 0 182.800n 0 182.900n {vdd} 232.800n {vdd}
+ 232.900n 0 282.800n 0 282.900n 0 332.800n 0
+ 332.900n 0 382.800n 0 382.900n 0
+ )
VD5 D5_SRC 0 PWL(0.000n 0 82.800n 0 82.900n 0 132.800n 0
+ 132.900n 0 182.800n 0 182.900n {vdd} 232.800n {vdd}
+ 232.900n 0 282.800n 0 282.900n 0 332.800n 0
+ 332.900n 0 382.800n 0 382.900n 0
+ )
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

* ==============================================================================
* Run
* ==============================================================================

* 200 ps largest step, 0.1 mV from a run at reltol 1e-4 (design note 2.6)
.tran 100p 412n 0 200p
.include bench/include/residue_run.sp

.end
