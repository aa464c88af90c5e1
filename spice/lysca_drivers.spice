* ==============================================================================
* lysca_drivers.spice : switch phase drivers and comparator strobe
* ==============================================================================
* Each phase and its complement come from one input through an inverter and a
* two-stage buffer whose outputs are tied by a cross-coupled inverter pair, so
* the two output stages switch together. Clock-tree cells are used because
* their rise and fall are balanced, which keeps the pair skew low at both edges.
*
* The output stages are single wide devices with the widths of the clock
* inverters they stand for, and the clock inverters and buffers before them
* are the kit cells' own transistors with their fingers merged by m. Each
* finger of a kit cell is a device of its own, and the stage benches would
* simulate about 600 more transistors. The merged devices also carry the junction
* areas that the kit's cell netlists leave out.
*
* Output stage by load (edges are 10-90 % at tt into the stage's gate loads):
*   0.7 to 1.1 pF   widths of four clkinv_16 on each side, about 130 to 220 ps
*   0.1 to 0.22 pF  widths of one clkinv_16, about 110 to 155 ps
*   0.05 pF         widths of one clkinv_8, about 95 ps

.subckt lysca_drivers AVDD AVSS SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE
+ SCLSA SLATCH PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PRESET PRESETB RAMP
+ RAMPB COARSE COARSEB FINE FINEB CLSA CLSAB STROBE

* ------------------------------------------------------------------------------
* Input tracking, 1.1 pF (PHI1) and 0.7 pF (PHI1B)
* ------------------------------------------------------------------------------
* PHI1 rises long before the sample and falls after it, so its stages are
* sized for power rather than speed, with 180 to 290 ps edges. Three times the
* old stages cut about 55 ps off the tt edges for 27 uW more.

* PHI1 and PHI1B
Xphi1_inv_n     phi1_n     SPHI1      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1_inv_p     phi1_n     SPHI1      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1_buf_in    phi1_mid   SPHI1      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1_buf_ip    phi1_mid   SPHI1      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1_buf_on    phi1_p     phi1_mid   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=12 mult=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1_buf_op    phi1_p     phi1_mid   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1_kn_n      phi1_p     phi1_n     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1_kn_p      phi1_p     phi1_n     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1_kp_n      phi1_n     phi1_p     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1_kp_p      phi1_n     phi1_p     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1_out_n  PHI1     phi1_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 m=2 mult=2 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xphi1_out_p  PHI1     phi1_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 m=2 mult=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
Xphi1_outb_n  PHI1B    phi1_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 m=2 mult=2 ad=3.898 as=3.898 pd=27.46 ps=27.46
Xphi1_outb_p  PHI1B    phi1_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=48 l=0.15 m=2 mult=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* ------------------------------------------------------------------------------
* Sampling instant, 0.16 pF (PHI1E) and 0.22 pF (PHI1EB)
* ------------------------------------------------------------------------------

* PHI1E and PHI1EB
Xphi1e_inv_n    phi1e_n    SPHI1E     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1e_inv_p    phi1e_n    SPHI1E     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1e_buf_in   phi1e_mid  SPHI1E     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1e_buf_ip   phi1e_mid  SPHI1E     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1e_buf_on   phi1e_p    phi1e_mid  AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1e_buf_op   phi1e_p    phi1e_mid  AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1e_kn_n     phi1e_p    phi1e_n    AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1e_kn_p     phi1e_p    phi1e_n    AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1e_kp_n     phi1e_n    phi1e_p    AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi1e_kp_p     phi1e_n    phi1e_p    AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi1e_out_n  PHI1E    phi1e_n  AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xphi1e_out_p  PHI1E    phi1e_n  AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xphi1e_outb_n  PHI1EB   phi1e_p  AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xphi1e_outb_p  PHI1EB   phi1e_p  AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* Comparator strobe, 0.1 pF
* ------------------------------------------------------------------------------
* The strobe is LATCH gated by PHI1E low and PHI1EB high, both taken at the
* switch gates, so the comparators kick back only after the sample is frozen.
* The gate and buffer delay (about 0.3 ns at tt) sets the strobe lag.

Xstrobe_nand PHI1EB SLATCH AVSS AVSS AVDD AVDD strobe_n sky130_fd_sc_hd__nand2_1
Xstrobe_nor  strobe_n PHI1E AVSS AVSS AVDD AVDD strobe_x sky130_fd_sc_hd__nor2_2
Xstrobe_pre_n   strobe_b   strobe_x   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstrobe_pre_p   strobe_b   strobe_x   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstrobe_out_n  STROBE   strobe_b AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xstrobe_out_p  STROBE   strobe_b AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* Charge transfer, 0.15 pF
* ------------------------------------------------------------------------------

* PHI2 and PHI2B
Xphi2_inv_n     phi2_n     SPHI2      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi2_inv_p     phi2_n     SPHI2      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi2_buf_in    phi2_mid   SPHI2      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi2_buf_ip    phi2_mid   SPHI2      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi2_buf_on    phi2_p     phi2_mid   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi2_buf_op    phi2_p     phi2_mid   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi2_kn_n      phi2_p     phi2_n     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi2_kn_p      phi2_p     phi2_n     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi2_kp_n      phi2_n     phi2_p     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi2_kp_p      phi2_n     phi2_p     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi2_out_n  PHI2     phi2_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xphi2_out_p  PHI2     phi2_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xphi2_outb_n  PHI2B    phi2_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xphi2_outb_p  PHI2B    phi2_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* next stage's sampling phase, 0.05 pF
Xphi2e_pre_n    phi2e_b    SPHI2E     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xphi2e_pre_p    phi2e_b    SPHI2E     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xphi2e_out_n  PHI2E    phi2e_b  AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xphi2e_out_p  PHI2E    phi2e_b  AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ------------------------------------------------------------------------------
* Coarse phase, 0.05 pF (PRESET) and 0.3 pF (RAMP)
* ------------------------------------------------------------------------------

* PRESET and PRESETB
Xpreset_inv_n   preset_n   SPRESET    AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpreset_inv_p   preset_n   SPRESET    AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpreset_buf_in  preset_mid SPRESET    AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpreset_buf_ip  preset_mid SPRESET    AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpreset_buf_on  preset_p   preset_mid AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpreset_buf_op  preset_p   preset_mid AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpreset_kn_n    preset_p   preset_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpreset_kn_p    preset_p   preset_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpreset_kp_n    preset_n   preset_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpreset_kp_p    preset_n   preset_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpreset_out_n  PRESET   preset_n AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xpreset_out_p  PRESET   preset_n AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xpreset_outb_n  PRESETB  preset_p AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xpreset_outb_p  PRESETB  preset_p AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RAMP and RAMPB
Xramp_inv_n     ramp_n     SRAMP      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_inv_p     ramp_n     SRAMP      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_buf_in    ramp_mid   SRAMP      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_buf_ip    ramp_mid   SRAMP      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_buf_on    ramp_p     ramp_mid   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_buf_op    ramp_p     ramp_mid   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_kn_n      ramp_p     ramp_n     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_kn_p      ramp_p     ramp_n     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_kp_n      ramp_n     ramp_p     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xramp_kp_p      ramp_n     ramp_p     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xramp_out_n  RAMP     ramp_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xramp_out_p  RAMP     ramp_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xramp_outb_n  RAMPB    ramp_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xramp_outb_p  RAMPB    ramp_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* COARSE = PRESET or RAMP, 0.1 pF
* ------------------------------------------------------------------------------
* PRESET falls on the edge where RAMP rises. The driven PRESET is a third OR
* input that holds COARSE high across that edge, so it cannot glitch.

Xcoarse_or   SPRESET PRESET SRAMP AVSS AVSS AVDD AVDD coarse_x sky130_fd_sc_hd__or3_2
Xcoarse_inv_n   coarse_n   coarse_x   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcoarse_inv_p   coarse_n   coarse_x   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse_buf_in  coarse_mid coarse_x   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcoarse_buf_ip  coarse_mid coarse_x   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse_buf_on  coarse_p   coarse_mid AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcoarse_buf_op  coarse_p   coarse_mid AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse_kn_n    coarse_p   coarse_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcoarse_kn_p    coarse_p   coarse_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse_kp_n    coarse_n   coarse_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcoarse_kp_p    coarse_n   coarse_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcoarse_out_n  COARSE   coarse_n AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xcoarse_out_p  COARSE   coarse_n AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xcoarse_outb_n  COARSEB  coarse_p AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xcoarse_outb_p  COARSEB  coarse_p AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ------------------------------------------------------------------------------
* Fine phase, 0.05 and 0.1 pF
* ------------------------------------------------------------------------------

* FINE and FINEB
Xfine_inv_n     fine_n     SFINE      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfine_inv_p     fine_n     SFINE      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfine_buf_in    fine_mid   SFINE      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfine_buf_ip    fine_mid   SFINE      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfine_buf_on    fine_p     fine_mid   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfine_buf_op    fine_p     fine_mid   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfine_kn_n      fine_p     fine_n     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfine_kn_p      fine_p     fine_n     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfine_kp_n      fine_n     fine_p     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfine_kp_p      fine_n     fine_p     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xfine_out_n  FINE     fine_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xfine_out_p  FINE     fine_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xfine_outb_n  FINEB    fine_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xfine_outb_p  FINEB    fine_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CLSA and CLSAB
Xclsa_inv_n     clsa_n     SCLSA      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclsa_inv_p     clsa_n     SCLSA      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclsa_buf_in    clsa_mid   SCLSA      AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclsa_buf_ip    clsa_mid   SCLSA      AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclsa_buf_on    clsa_p     clsa_mid   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclsa_buf_op    clsa_p     clsa_mid   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclsa_kn_n      clsa_p     clsa_n     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclsa_kn_p      clsa_p     clsa_n     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclsa_kp_n      clsa_n     clsa_p     AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclsa_kp_p      clsa_n     clsa_p     AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclsa_out_n  CLSA     clsa_n   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xclsa_out_p  CLSA     clsa_n   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xclsa_outb_n  CLSAB    clsa_p   AVSS AVSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xclsa_outb_p  CLSAB    clsa_p   AVDD AVDD sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

.ends lysca_drivers
