* ==============================================================================
* lysca_ladder.spice : reference ladder of the sub-ADC
* ==============================================================================
* Sixteen equal 500 Ohm segments from LREFN to LREFP, tapped at 3, 5, 7, 9, 11
* and 13 segments above LREFN. The body terminals go to AVSS.

.subckt lysca_ladder AVSS LREFP LREFN T3 T5 T7 T9 T11 T13

* ------------------------------------------------------------------------------
* Segments
* ------------------------------------------------------------------------------

* 2.85 um wide for 1% matching, 3.13 um long for 500 Ohm with the heads
* The ladder is 8 kOhm, half the planned 16 kOhm, so that each tap recovers
* from the reset kick of one strobe (3.5 ns at T7 and T9) well before the next.
* At 16 kOhm the outer thresholds came out 4 mV wide of the ideal.
XR0   LREFN N1    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR1   N1    N2    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR2   N2    T3    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR3   T3    N4    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR4   N4    T5    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR5   T5    N6    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR6   N6    T7    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR7   T7    N8    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR8   N8    T9    AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR9   T9    N10   AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR10  N10   T11   AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR11  T11   N12   AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR12  N12   T13   AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR13  T13   N14   AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR14  N14   N15   AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13
XR15  N15   LREFP AVSS sky130_fd_pr__res_high_po w=2.85 l=3.13

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------

* 1.8 pF MIM on each tap
* The two comparators on a tap pull it down with their channel charge as they
* strobe. Without these the tap common mode dropped 150 mV during the decision
* and the thresholds shrank to a third. With 1 pF the outer ones were still
* 8 mV short.
XC3   T3    AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5   T5    AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7   T7    AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9   T9    AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11  T11   AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13  T13   AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lysca_ladder
