* ==============================================================================
* lysca_bias.spice : reference mirrors from the bias input
* ==============================================================================
* IBIAS is the gate of a 5 uA NMOS unit and VBP that of a 5 uA PMOS unit.
* Blocks mirror them with their own units of the same W and L, so no bias
* current crosses a block edge.

.subckt lysca_bias AVDD AVSS IBIAS VBP

* input diode, ten units carry the 50 uA input
XND0 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND1 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND2 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND4 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND5 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND6 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND7 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND8 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND9 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference, two NMOS units into two PMOS diode units (10 uA)
XNP0 VBP IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNP1 VBP IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD0 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD1 VBP VBP AVDD AVDD sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gate decoupling, 0.1 pF MIM on each reference
XCN IBIAS AVSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCP VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends lysca_bias
