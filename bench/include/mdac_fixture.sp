* ==============================================================================
* mdac_fixture.sp : stage without its sub-ADC, decisions from the deck
* ==============================================================================
* The deck gives D0_SRC to D5_SRC on the AVDD levels. lysca_core is the stage
* less the sub-ADC, with the stage's instance names, so the decks probe the
* same nodes at either level.

.include spice/lysca_mdac.spice
.include bench/include/supplies.sp

.subckt lysca_core AVDD AVSS VINP VINN VCM VREFP VREFN IBIAS OUTP OUTN PHI2E
+ D0 D1 D2 D3 D4 D5 SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
XB AVDD AVSS IBIAS VBP lysca_bias
XD AVDD AVSS SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PRESET PRESETB RAMP RAMPB
+ COARSE COARSEB FINE FINEB CLSA CLSAB STROBE lysca_drivers
XM AVDD AVSS VINP VINN VCM VREFP VREFN OUTP OUTN IBIAS VBP
+ D0 D1 D2 D3 D4 D5 PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PRESET PRESETB
+ RAMP RAMPB COARSE COARSEB FINE FINEB CLSA CLSAB lysca_mdac
.ends lysca_core

XDUT AVDD 0 VINP VINN VCM VREFP VREFN IBIAS OUTP OUTN PHI2E
+ D0 D1 D2 D3 D4 D5 SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_core

* decisions through 50 ohm with 100 ps edges, as a latch output would drive them
RD0 D0_SRC D0 50
RD1 D1_SRC D1 50
RD2 D2_SRC D2 50
RD3 D3_SRC D3 50
RD4 D4_SRC D4 50
RD5 D5_SRC D5 50
