* ==============================================================================
* lysca_subadc.spice : ladder and six comparators
* ==============================================================================
* Dk is high when VINP - VINN is above threshold k, at -312.5, -187.5, -62.5,
* 62.5, 187.5 and 312.5 mV for k = 0 to 5.

.subckt lysca_subadc AVDD AVSS VINP VINN LREFP LREFN STROBE D0 D1 D2 D3 D4 D5

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* The comparators' kickback on the delay's capacitors takes about 5.5% off
* the input difference they see (below), so the ladder runs between two
* 230 ohm resistors and spans 5.4% less than LREFP - LREFN.

XLRP     LREFP  LTOP   AVSS sky130_fd_pr__res_high_po w=5.7 l=2.7
XLRN     LBOT   LREFN  AVSS sky130_fd_pr__res_high_po w=5.7 l=2.7
XLAD AVSS LTOP LBOT T3 T5 T7 T9 T11 T13 lysca_ladder

* ------------------------------------------------------------------------------
* Input delay
* ------------------------------------------------------------------------------
* Each input reaches the comparators through four copies of one sampler
* unit's input switch, held on, and a poly resistor into 1.7 pF, about 0.7 ns
* at tt. The sampler's capacitors see the input 0.06 to 0.6 ns late and the
* strobe comes 0.35 to 0.6 ns after their sample, so this delay centres the
* comparators' view on the MDAC's within 0.25 ns at every corner. The switch
* copies give the delay the sampler's bow, and the resistor and capacitor,
* slow at the slow corners and cold, follow most of the corner spread.
*
* Six comparators kick these nodes as they decide, and the input devices'
* unequal gate charge near a threshold cuts the difference they see in
* proportion to the capacitance: thresholds came out 33% wide on 0.4 pF,
* 14% on 0.9 pF and 5.8% on 1.7 pF at every corner. The kick has decayed
* long before the next strobe.

XDPN     TP     AVDD   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=56 mult=56 ad=0.743 as=0.66 pd=4.943 ps=4.33
XDPP     TP     AVSS   VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=28 mult=28 ad=0.663 as=0.663 pd=4.903 ps=4.903
XDPR     TP     SP     AVSS sky130_fd_pr__res_high_po w=4 l=3.2
XDPC     SP     AVSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=8

XDNN     TN     AVDD   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=56 mult=56 ad=0.743 as=0.66 pd=4.943 ps=4.33
XDNP     TN     AVSS   VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=28 mult=28 ad=0.663 as=0.663 pd=4.903 ps=4.903
XDNR     TN     SN     AVSS sky130_fd_pr__res_high_po w=4 l=3.2
XDNC     SN     AVSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=8

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------

* REFP tap first
XC0  AVDD AVSS SP SN T3  T13 STROBE D0 D0B lysca_comparator
XC1  AVDD AVSS SP SN T5  T11 STROBE D1 D1B lysca_comparator
XC2  AVDD AVSS SP SN T7  T9  STROBE D2 D2B lysca_comparator
XC3  AVDD AVSS SP SN T9  T7  STROBE D3 D3B lysca_comparator
XC4  AVDD AVSS SP SN T11 T5  STROBE D4 D4B lysca_comparator
XC5  AVDD AVSS SP SN T13 T3  STROBE D5 D5B lysca_comparator

* route to the sampler, estimated
CW0  D0   AVSS 3f
CW1  D1   AVSS 3f
CW2  D2   AVSS 3f
CW3  D3   AVSS 3f
CW4  D4   AVSS 3f
CW5  D5   AVSS 3f

.ends lysca_subadc
