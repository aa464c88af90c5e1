* ==============================================================================
* lysca_mdac.spice : multiplying DAC core with hybrid charge transfer
* ==============================================================================
* The ZCD stops the ramps on the crossing of VXP and VXN; the op-amp then
* settles VX through the CLS plates. VXP drives the op-amp's inverting input,
* so a rise of VXP pulls AMPP and, through the CLS units, OUTP down.

.subckt lysca_mdac AVDD AVSS VINP VINN VCM VREFP VREFN OUTP OUTN IBIAS VBP
+ D0 D1 D2 D3 D4 D5 PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PRESET PRESETB
+ RAMP RAMPB COARSE COARSEB FINE FINEB CLSA CLSAB

* sampling network and reference DAC
XS AVDD AVSS VINP VINN VCM VREFP VREFN VXP VXN OUTP OUTN
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B D0 D1 D2 D3 D4 D5 lysca_sampler

* coarse phase
XZ  AVDD AVSS VXP VXN IBIAS RAMP RAMPB STOP lysca_zcd
XRP AVDD AVSS OUTP IBIAS VBP RAMP RAMPB STOP lysca_ramp_p
XRN AVDD AVSS OUTN IBIAS VBP RAMP RAMPB STOP lysca_ramp_n

* fine phase
XO AVDD AVSS VXN VXP AMPP AMPN VCM IBIAS VBP FINE FINEB CLSA CLSAB lysca_opamp
XC AVDD AVSS OUTP OUTN AMPP AMPN VCM COARSE COARSEB CLSA CLSAB PRESET PRESETB lysca_cls

.ends lysca_mdac
