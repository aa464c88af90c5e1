* ==============================================================================
* stage_fixture.sp : whole stage with its sources and next stage
* ==============================================================================

.include spice/lysca_subadc.spice
.include spice/lysca_mdac.spice
.include spice/lysca_stage.spice
.include bench/include/supplies.sp

XDUT AVDD 0 VINP VINN VCM VREFP VREFN LREFP LREFN IBIAS OUTP OUTN PHI2E
+ D0 D1 D2 D3 D4 D5 SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_stage
