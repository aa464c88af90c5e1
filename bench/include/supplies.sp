* ==============================================================================
* supplies.sp : sources, clock and next stage shared by the stage decks
* ==============================================================================
* A deck that includes this gives AVDD_SRC, the input on VINP and VINN, the
* parameter reset_release and a sequencer on DVDD and RST_N.

* next stage, 0.5 pF a side with its bottom-plate switch
* The switch is CMOS, as in the loop and noise decks, because OUT swings from
* rail to rail in the coarse phase and an NMOS alone lets the plate follow it.
XNCP  OUTP   NBP   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XNCN  OUTN   NBN   sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XNSPN NBP    PHI2E  VCM  0    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNSPP NBP    PHI2EB VCM  AVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNSNN NBN    PHI2E  VCM  0    sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNSNP NBN    PHI2EB VCM  AVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* the next stage's own complement of PHI2E
XNIN  PHI2EB PHI2E  0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIP  PHI2EB PHI2E  AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supplies through 2 ohm
RAVDD AVDD_SRC AVDD 2
VDVDD DVDD_SRC 0 {dvdd}
RDVDD DVDD_SRC DVDD 2

* references through 20 ohm each
VVREFP VREFP_SRC 0 1.15
RVREFP VREFP_SRC VREFP 20
VVREFN VREFN_SRC 0 0.65
RVREFN VREFN_SRC VREFN 20
VLREFP LREFP_SRC 0 1.15
RLREFP LREFP_SRC LREFP 20
VLREFN LREFN_SRC 0 0.65
RLREFN LREFN_SRC LREFN 20
VVCM VCM_SRC 0 0.9
RVCM VCM_SRC VCM 20
IBIAS AVDD IBIAS 50u

* reset through 50 ohm
VRST RST_SRC 0 PWL(0 0 {reset_release} 0 {reset_release + 0.1n} {dvdd})
RRST RST_SRC RST_N 50
