* ==============================================================================
* lysca_stage.spice : Lysca front stage, analog top level
* ==============================================================================
* The sequencer sits beside this cell and drives the S-prefixed phase inputs.

.subckt lysca_stage AVDD AVSS VINP VINN VCM VREFP VREFN LREFP LREFN IBIAS
+ OUTP OUTN PHI2E D0 D1 D2 D3 D4 D5
+ SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH

XB AVDD AVSS IBIAS VBP lysca_bias

XD AVDD AVSS SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PRESET PRESETB RAMP RAMPB
+ COARSE COARSEB FINE FINEB CLSA CLSAB STROBE lysca_drivers

XA AVDD AVSS VINP VINN LREFP LREFN STROBE D0 D1 D2 D3 D4 D5 lysca_subadc

XM AVDD AVSS VINP VINN VCM VREFP VREFN OUTP OUTN IBIAS VBP
+ D0 D1 D2 D3 D4 D5 PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PRESET PRESETB
+ RAMP RAMPB COARSE COARSEB FINE FINEB CLSA CLSAB lysca_mdac

.ends lysca_stage
