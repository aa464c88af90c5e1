* ==============================================================================
* lysca_subadc.spice : ladder and six comparators
* ==============================================================================
* Dk is high when VINP - VINN is above threshold k, at -312.5, -187.5, -62.5,
* 62.5, 187.5 and 312.5 mV for k = 0 to 5.

.subckt lysca_subadc AVDD AVSS VINP VINN LREFP LREFN STROBE D0 D1 D2 D3 D4 D5

XLAD AVSS LREFP LREFN T3 T5 T7 T9 T11 T13 lysca_ladder

* comparators, REFP tap first
XC0  AVDD AVSS VINP VINN T3  T13 STROBE D0 D0B lysca_comparator
XC1  AVDD AVSS VINP VINN T5  T11 STROBE D1 D1B lysca_comparator
XC2  AVDD AVSS VINP VINN T7  T9  STROBE D2 D2B lysca_comparator
XC3  AVDD AVSS VINP VINN T9  T7  STROBE D3 D3B lysca_comparator
XC4  AVDD AVSS VINP VINN T11 T5  STROBE D4 D4B lysca_comparator
XC5  AVDD AVSS VINP VINN T13 T3  STROBE D5 D5B lysca_comparator

* route to the sampler, estimated
CW0  D0   AVSS 3f
CW1  D1   AVSS 3f
CW2  D2   AVSS 3f
CW3  D3   AVSS 3f
CW4  D4   AVSS 3f
CW5  D5   AVSS 3f

.ends lysca_subadc
