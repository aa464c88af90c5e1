* ==============================================================================
* lysca_sampler.spice : bottom-plate sampler and reference DAC
* ==============================================================================
* Eight 10 x 10 um MIM units a side. Units 0 to 5 are C1 and take a reference
* by decision Dk in PHI2; units 6 and 7 are C2 and close on OUT. Top plates
* face VX. Every switch is written as its drawn 4 um fingers, because the kit
* models a device by its finger width.

.subckt lysca_sampler AVDD AVSS VINP VINN VCM VREFP VREFN VXP VXN OUTP OUTN
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B D0 D1 D2 D3 D4 D5

* ------------------------------------------------------------------------------
* Side P
* ------------------------------------------------------------------------------

* unit capacitors
XCP0     VXP  BP0  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP1     VXP  BP1  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP2     VXP  BP2  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP3     VXP  BP3  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP4     VXP  BP4  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP5     VXP  BP5  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP6     VXP  BP6  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCP7     VXP  BP7  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input switches, low-Vt because regular devices reach only 4 kohm at mid-range;
* 14 NMOS and 7 PMOS fingers, about 170 ohm at tt. Their resistance peaks at
* mid-range at ss_cold and at the top at tt, which bows the tracking delay; the
* NMOS carries mid-range, so it takes most of the width at a quarter of the
* PMOS gate charge per finger.
XIPN0    BP0    PHI1   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XIPP0    BP0    PHI1B  VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XIPN1    BP1    PHI1   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XIPP1    BP1    PHI1B  VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XIPN2    BP2    PHI1   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XIPP2    BP2    PHI1B  VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XIPN3    BP3    PHI1   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XIPP3    BP3    PHI1B  VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XIPN4    BP4    PHI1   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XIPP4    BP4    PHI1B  VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XIPN5    BP5    PHI1   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XIPP5    BP5    PHI1B  VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XIPN6    BP6    PHI1   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XIPP6    BP6    PHI1B  VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XIPN7    BP7    PHI1   VINP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XIPP7    BP7    PHI1B  VINP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903

* top-plate switch, low-Vt, 10 NMOS and 16 PMOS fingers, about 60 ohm at tt,
* so the tracking delay stays under 0.7 ns at ss_cold. The PMOS takes the
* larger share because its channel charge offsets the NMOS's as they open,
* which cuts the kick on the input pins by a third at ss_cold.
XVPN     VXP    PHI1E  VCM    AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XVPP     VXP    PHI1EB VCM    AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=16 mult=16 ad=0.652 as=0.58 pd=4.826 ps=4.29

* feedback switches on C2, CMOS because OUT spans the rails in the coarse phase;
* low-Vt, 150 ohm at mid-range, so the ramp current through C2 moves VX by under 6 mV
XFPN6    BP6    PHI2   OUTP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=6 mult=6 ad=0.853 as=0.66 pd=5.76 ps=4.33
XFPP6    BP6    PHI2B  OUTP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=6 mult=6 ad=0.773 as=0.58 pd=5.72 ps=4.29
XFPN7    BP7    PHI2   OUTP   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=6 mult=6 ad=0.853 as=0.66 pd=5.76 ps=4.33
XFPP7    BP7    PHI2B  OUTP   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=6 mult=6 ad=0.773 as=0.58 pd=5.72 ps=4.29

* reference switches, both near 300 ohm, so the plates lag VREFP and VREFN
* equally while VX moves in the ramp
XRPP0    BP0    GUP0   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRPN0    BP0    GDP0   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRPP1    BP1    GUP1   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRPN1    BP1    GDP1   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRPP2    BP2    GUP2   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRPN2    BP2    GDP2   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRPP3    BP3    GUP3   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRPN3    BP3    GDP3   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRPP4    BP4    GUP4   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRPN4    BP4    GDP4   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRPP5    BP5    GUP5   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRPN5    BP5    GDP5   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33

* ------------------------------------------------------------------------------
* Side N
* ------------------------------------------------------------------------------

* unit capacitors
XCN0     VXN  BN0  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN1     VXN  BN1  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN2     VXN  BN2  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN3     VXN  BN3  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN4     VXN  BN4  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN5     VXN  BN5  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN6     VXN  BN6  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN7     VXN  BN7  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input switches, low-Vt because regular devices reach only 4 kohm at mid-range;
* 14 NMOS and 7 PMOS fingers, about 170 ohm at tt. Their resistance peaks at
* mid-range at ss_cold and at the top at tt, which bows the tracking delay; the
* NMOS carries mid-range, so it takes most of the width at a quarter of the
* PMOS gate charge per finger.
XINN0    BN0    PHI1   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XINP0    BN0    PHI1B  VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XINN1    BN1    PHI1   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XINP1    BN1    PHI1B  VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XINN2    BN2    PHI1   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XINP2    BN2    PHI1B  VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XINN3    BN3    PHI1   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XINP3    BN3    PHI1B  VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XINN4    BN4    PHI1   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XINP4    BN4    PHI1B  VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XINN5    BN5    PHI1   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XINP5    BN5    PHI1B  VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XINN6    BN6    PHI1   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XINP6    BN6    PHI1B  VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903
XINN7    BN7    PHI1   VINN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=14 mult=14 ad=0.743 as=0.66 pd=4.943 ps=4.33
XINP7    BN7    PHI1B  VINN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=7 mult=7 ad=0.663 as=0.663 pd=4.903 ps=4.903

* top-plate switch, low-Vt, 10 NMOS and 16 PMOS fingers, about 60 ohm at tt,
* so the tracking delay stays under 0.7 ns at ss_cold. The PMOS takes the
* larger share because its channel charge offsets the NMOS's as they open,
* which cuts the kick on the input pins by a third at ss_cold.
XVNN     VXN    PHI1E  VCM    AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XVNP     VXN    PHI1EB VCM    AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=16 mult=16 ad=0.652 as=0.58 pd=4.826 ps=4.29

* feedback switches on C2, CMOS because OUT spans the rails in the coarse phase;
* low-Vt, 150 ohm at mid-range, so the ramp current through C2 moves VX by under 6 mV
XFNN6    BN6    PHI2   OUTN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=6 mult=6 ad=0.853 as=0.66 pd=5.76 ps=4.33
XFNP6    BN6    PHI2B  OUTN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=6 mult=6 ad=0.773 as=0.58 pd=5.72 ps=4.29
XFNN7    BN7    PHI2   OUTN   AVSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=6 mult=6 ad=0.853 as=0.66 pd=5.76 ps=4.33
XFNP7    BN7    PHI2B  OUTN   AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=6 mult=6 ad=0.773 as=0.58 pd=5.72 ps=4.29

* reference switches, both near 300 ohm, so the plates lag VREFP and VREFN
* equally while VX moves in the ramp
XRNP0    BN0    GUN0   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRNN0    BN0    GDN0   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRNP1    BN1    GUN1   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRNN1    BN1    GDN1   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRNP2    BN2    GUN2   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRNN2    BN2    GDN2   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRNP3    BN3    GUN3   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRNN3    BN3    GDN3   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRNP4    BN4    GUN4   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRNN4    BN4    GDN4   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33
XRNP5    BN5    GUN5   VREFP  AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=10 mult=10 ad=0.776 as=0.66 pd=5.188 ps=4.33
XRNN5    BN5    GDN5   VREFN  AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.24 as=0.66 pd=8.62 ps=4.33

* ------------------------------------------------------------------------------
* Decision gating
* ------------------------------------------------------------------------------
* GUPk low selects VREFP on side P when Dk is high; side N takes the complement.

XDB0    D0 AVSS AVSS AVDD AVDD DB0 sky130_fd_sc_hd__inv_1
XGUP0   PHI2 D0  AVSS AVSS AVDD AVDD GUP0 sky130_fd_sc_hd__nand2_2
XGDP0   PHI2B D0 AVSS AVSS AVDD AVDD GDP0 sky130_fd_sc_hd__nor2_1
XGUN0   PHI2 DB0 AVSS AVSS AVDD AVDD GUN0 sky130_fd_sc_hd__nand2_2
XGDN0   PHI2B DB0 AVSS AVSS AVDD AVDD GDN0 sky130_fd_sc_hd__nor2_1
XDB1    D1 AVSS AVSS AVDD AVDD DB1 sky130_fd_sc_hd__inv_1
XGUP1   PHI2 D1  AVSS AVSS AVDD AVDD GUP1 sky130_fd_sc_hd__nand2_2
XGDP1   PHI2B D1 AVSS AVSS AVDD AVDD GDP1 sky130_fd_sc_hd__nor2_1
XGUN1   PHI2 DB1 AVSS AVSS AVDD AVDD GUN1 sky130_fd_sc_hd__nand2_2
XGDN1   PHI2B DB1 AVSS AVSS AVDD AVDD GDN1 sky130_fd_sc_hd__nor2_1
XDB2    D2 AVSS AVSS AVDD AVDD DB2 sky130_fd_sc_hd__inv_1
XGUP2   PHI2 D2  AVSS AVSS AVDD AVDD GUP2 sky130_fd_sc_hd__nand2_2
XGDP2   PHI2B D2 AVSS AVSS AVDD AVDD GDP2 sky130_fd_sc_hd__nor2_1
XGUN2   PHI2 DB2 AVSS AVSS AVDD AVDD GUN2 sky130_fd_sc_hd__nand2_2
XGDN2   PHI2B DB2 AVSS AVSS AVDD AVDD GDN2 sky130_fd_sc_hd__nor2_1
XDB3    D3 AVSS AVSS AVDD AVDD DB3 sky130_fd_sc_hd__inv_1
XGUP3   PHI2 D3  AVSS AVSS AVDD AVDD GUP3 sky130_fd_sc_hd__nand2_2
XGDP3   PHI2B D3 AVSS AVSS AVDD AVDD GDP3 sky130_fd_sc_hd__nor2_1
XGUN3   PHI2 DB3 AVSS AVSS AVDD AVDD GUN3 sky130_fd_sc_hd__nand2_2
XGDN3   PHI2B DB3 AVSS AVSS AVDD AVDD GDN3 sky130_fd_sc_hd__nor2_1
XDB4    D4 AVSS AVSS AVDD AVDD DB4 sky130_fd_sc_hd__inv_1
XGUP4   PHI2 D4  AVSS AVSS AVDD AVDD GUP4 sky130_fd_sc_hd__nand2_2
XGDP4   PHI2B D4 AVSS AVSS AVDD AVDD GDP4 sky130_fd_sc_hd__nor2_1
XGUN4   PHI2 DB4 AVSS AVSS AVDD AVDD GUN4 sky130_fd_sc_hd__nand2_2
XGDN4   PHI2B DB4 AVSS AVSS AVDD AVDD GDN4 sky130_fd_sc_hd__nor2_1
XDB5    D5 AVSS AVSS AVDD AVDD DB5 sky130_fd_sc_hd__inv_1
XGUP5   PHI2 D5  AVSS AVSS AVDD AVDD GUP5 sky130_fd_sc_hd__nand2_2
XGDP5   PHI2B D5 AVSS AVSS AVDD AVDD GDP5 sky130_fd_sc_hd__nor2_1
XGUN5   PHI2 DB5 AVSS AVSS AVDD AVDD GUN5 sky130_fd_sc_hd__nand2_2
XGDN5   PHI2B DB5 AVSS AVSS AVDD AVDD GDN5 sky130_fd_sc_hd__nor2_1

.ends lysca_sampler
