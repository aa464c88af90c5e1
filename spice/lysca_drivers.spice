* ==============================================================================
* lysca_drivers.spice : switch phase drivers and comparator strobe
* ==============================================================================
* Each phase and its complement come from one input through an inverter and a
* two-stage buffer whose outputs are tied by a cross-coupled inverter pair, so
* the two output stages switch together. Clock-tree cells are used because
* their rise and fall are balanced, which keeps the pair skew low at both edges.
*
* The output stages are single wide devices with the widths of the clock
* inverters they stand for, because each finger of a kit cell is a device of
* its own and the stage benches would simulate 450 more transistors.
*
* Output stage by load (edges are 10-90 % at tt into the stage's gate loads):
*   0.3 pF          widths of two clkinv_16 on each side, about 130 ps
*   0.1 to 0.15 pF  widths of one clkinv_16, about 115 ps
*   0.05 pF         widths of one clkinv_8, about 95 ps

.subckt lysca_drivers AVDD AVSS SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE
+ SCLSA SLATCH PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PRESET PRESETB RAMP
+ RAMPB COARSE COARSEB FINE FINEB CLSA CLSAB STROBE

* ------------------------------------------------------------------------------
* Input tracking, 0.3 pF
* ------------------------------------------------------------------------------

* PHI1 and PHI1B
Xphi1_inv    SPHI1    AVSS AVSS AVDD AVDD phi1_n   sky130_fd_sc_hd__clkinv_4
Xphi1_buf    SPHI1    AVSS AVSS AVDD AVDD phi1_p   sky130_fd_sc_hd__clkbuf_8
Xphi1_kn     phi1_n   AVSS AVSS AVDD AVDD phi1_p   sky130_fd_sc_hd__clkinv_2
Xphi1_kp     phi1_p   AVSS AVSS AVDD AVDD phi1_n   sky130_fd_sc_hd__clkinv_2
Xphi1_out_n  PHI1     phi1_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xphi1_out_p  PHI1     phi1_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
Xphi1_outb_n  PHI1B    phi1_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xphi1_outb_p  PHI1B    phi1_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ------------------------------------------------------------------------------
* Sampling instant, 0.06 pF
* ------------------------------------------------------------------------------

* PHI1E and PHI1EB
Xphi1e_inv   SPHI1E   AVSS AVSS AVDD AVDD phi1e_n  sky130_fd_sc_hd__clkinv_2
Xphi1e_buf   SPHI1E   AVSS AVSS AVDD AVDD phi1e_p  sky130_fd_sc_hd__clkbuf_4
Xphi1e_kn    phi1e_n  AVSS AVSS AVDD AVDD phi1e_p  sky130_fd_sc_hd__clkinv_1
Xphi1e_kp    phi1e_p  AVSS AVSS AVDD AVDD phi1e_n  sky130_fd_sc_hd__clkinv_1
Xphi1e_out_n  PHI1E    phi1e_n  AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xphi1e_out_p  PHI1E    phi1e_n  AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xphi1e_outb_n  PHI1EB   phi1e_p  AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xphi1e_outb_p  PHI1EB   phi1e_p  AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Comparator strobe, 0.1 pF
* ------------------------------------------------------------------------------
* The strobe is LATCH gated by PHI1E low and PHI1EB high, both taken at the
* switch gates, so the comparators kick back only after the sample is frozen.
* The gate and buffer delay (about 0.3 ns at tt) sets the strobe lag.

Xstrobe_nand PHI1EB SLATCH AVSS AVSS AVDD AVDD strobe_n sky130_fd_sc_hd__nand2_1
Xstrobe_nor  strobe_n PHI1E AVSS AVSS AVDD AVDD strobe_x sky130_fd_sc_hd__nor2_2
Xstrobe_pre  strobe_x AVSS AVSS AVDD AVDD strobe_b sky130_fd_sc_hd__clkinv_4
Xstrobe_out_n  STROBE   strobe_b AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xstrobe_out_p  STROBE   strobe_b AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* Charge transfer, 0.15 pF
* ------------------------------------------------------------------------------

* PHI2 and PHI2B
Xphi2_inv    SPHI2    AVSS AVSS AVDD AVDD phi2_n   sky130_fd_sc_hd__clkinv_4
Xphi2_buf    SPHI2    AVSS AVSS AVDD AVDD phi2_p   sky130_fd_sc_hd__clkbuf_8
Xphi2_kn     phi2_n   AVSS AVSS AVDD AVDD phi2_p   sky130_fd_sc_hd__clkinv_2
Xphi2_kp     phi2_p   AVSS AVSS AVDD AVDD phi2_n   sky130_fd_sc_hd__clkinv_2
Xphi2_out_n  PHI2     phi2_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xphi2_out_p  PHI2     phi2_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xphi2_outb_n  PHI2B    phi2_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xphi2_outb_p  PHI2B    phi2_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* next stage's sampling phase, 0.05 pF
Xphi2e_pre   SPHI2E   AVSS AVSS AVDD AVDD phi2e_b  sky130_fd_sc_hd__clkinv_2
Xphi2e_out_n  PHI2E    phi2e_b  AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xphi2e_out_p  PHI2E    phi2e_b  AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Coarse phase, 0.05 pF
* ------------------------------------------------------------------------------

* PRESET and PRESETB
Xpreset_inv  SPRESET  AVSS AVSS AVDD AVDD preset_n sky130_fd_sc_hd__clkinv_2
Xpreset_buf  SPRESET  AVSS AVSS AVDD AVDD preset_p sky130_fd_sc_hd__clkbuf_4
Xpreset_kn   preset_n AVSS AVSS AVDD AVDD preset_p sky130_fd_sc_hd__clkinv_1
Xpreset_kp   preset_p AVSS AVSS AVDD AVDD preset_n sky130_fd_sc_hd__clkinv_1
Xpreset_out_n  PRESET   preset_n AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xpreset_out_p  PRESET   preset_n AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpreset_outb_n  PRESETB  preset_p AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xpreset_outb_p  PRESETB  preset_p AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RAMP and RAMPB
Xramp_inv    SRAMP    AVSS AVSS AVDD AVDD ramp_n   sky130_fd_sc_hd__clkinv_2
Xramp_buf    SRAMP    AVSS AVSS AVDD AVDD ramp_p   sky130_fd_sc_hd__clkbuf_4
Xramp_kn     ramp_n   AVSS AVSS AVDD AVDD ramp_p   sky130_fd_sc_hd__clkinv_1
Xramp_kp     ramp_p   AVSS AVSS AVDD AVDD ramp_n   sky130_fd_sc_hd__clkinv_1
Xramp_out_n  RAMP     ramp_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xramp_out_p  RAMP     ramp_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xramp_outb_n  RAMPB    ramp_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xramp_outb_p  RAMPB    ramp_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* COARSE = PRESET or RAMP, 0.1 pF
* ------------------------------------------------------------------------------
* PRESET falls on the edge where RAMP rises. The driven PRESET is a third OR
* input that holds COARSE high across that edge, so it cannot glitch.

Xcoarse_or   SPRESET PRESET SRAMP AVSS AVSS AVDD AVDD coarse_x sky130_fd_sc_hd__or3_2
Xcoarse_inv  coarse_x AVSS AVSS AVDD AVDD coarse_n sky130_fd_sc_hd__clkinv_4
Xcoarse_buf  coarse_x AVSS AVSS AVDD AVDD coarse_p sky130_fd_sc_hd__clkbuf_8
Xcoarse_kn   coarse_n AVSS AVSS AVDD AVDD coarse_p sky130_fd_sc_hd__clkinv_2
Xcoarse_kp   coarse_p AVSS AVSS AVDD AVDD coarse_n sky130_fd_sc_hd__clkinv_2
Xcoarse_out_n  COARSE   coarse_n AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xcoarse_out_p  COARSE   coarse_n AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xcoarse_outb_n  COARSEB  coarse_p AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xcoarse_outb_p  COARSEB  coarse_p AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* Fine phase, 0.05 and 0.1 pF
* ------------------------------------------------------------------------------

* FINE and FINEB
Xfine_inv    SFINE    AVSS AVSS AVDD AVDD fine_n   sky130_fd_sc_hd__clkinv_2
Xfine_buf    SFINE    AVSS AVSS AVDD AVDD fine_p   sky130_fd_sc_hd__clkbuf_4
Xfine_kn     fine_n   AVSS AVSS AVDD AVDD fine_p   sky130_fd_sc_hd__clkinv_1
Xfine_kp     fine_p   AVSS AVSS AVDD AVDD fine_n   sky130_fd_sc_hd__clkinv_1
Xfine_out_n  FINE     fine_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xfine_out_p  FINE     fine_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xfine_outb_n  FINEB    fine_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xfine_outb_p  FINEB    fine_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CLSA and CLSAB
Xclsa_inv    SCLSA    AVSS AVSS AVDD AVDD clsa_n   sky130_fd_sc_hd__clkinv_4
Xclsa_buf    SCLSA    AVSS AVSS AVDD AVDD clsa_p   sky130_fd_sc_hd__clkbuf_8
Xclsa_kn     clsa_n   AVSS AVSS AVDD AVDD clsa_p   sky130_fd_sc_hd__clkinv_2
Xclsa_kp     clsa_p   AVSS AVSS AVDD AVDD clsa_n   sky130_fd_sc_hd__clkinv_2
Xclsa_out_n  CLSA     clsa_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xclsa_out_p  CLSA     clsa_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xclsa_outb_n  CLSAB    clsa_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xclsa_outb_p  CLSAB    clsa_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends lysca_drivers
