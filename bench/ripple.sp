* Lysca ripple: fixed input, 20 mV pp at 3.1 MHz on AVDD

.include bench/include/mdac_fixture.sp
.include bench/include/sequencer_cosim.sp
.param reset_release=10n

XSEQ DVDD 0 RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cosim

VAVDD AVDD_SRC 0 SIN({vdd} 10m 3.1meg 112.5n)

* input 125 mV, mid-way between the thresholds of D = +1
VVINP VINP_SRC 0 DC 0.9625
VVINN VINN_SRC 0 DC 0.8375
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

* decisions of D = +1
VD0 D0_SRC 0 {vdd}
VD1 D1_SRC 0 {vdd}
VD2 D2_SRC 0 {vdd}
VD3 D3_SRC 0 {vdd}
VD4 D4_SRC 0 0
VD5 D5_SRC 0 0

* ==============================================================================
* Run
* ==============================================================================

* 200 ps largest step, 0.1 mV from a run at reltol 1e-4 (design note 2.6)
.tran 100p 1775n 0 200p
.include bench/include/residue_run.sp

.end
