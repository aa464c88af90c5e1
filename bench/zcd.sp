* Lysca ZCD: coarse phase of two conversions, crossing to STOP and to steered current

* ==============================================================================
* Circuit
* ==============================================================================
* The ZCD and both ramp sources run as in the MDAC. OUT carries the CLS units,
* the next stage, the wiring and C2, and VX carries C1, so the VX slew and the
* kickback are those of the stage. Only the switches are resistors here.

.param residue=0
.param side=10
.csparam half={vdd/2}

VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 2
VVCM VCM_SRC 0 0.9
RVCM VCM_SRC VCM 20
IBIAS AVDD IBIAS 50u

* the bias block is no leaf of the MDAC core; its own file is read here for
* configurations that do not list it
.include spice/lysca_bias.spice
XB AVDD 0 IBIAS VBP lysca_bias
XZ AVDD 0 VXP VXN IBIAS RAMP RAMPB STOP lysca_zcd
XRP AVDD 0 RAMPP IBIAS VBP RAMP RAMPB STOP lysca_ramp_p
XRN AVDD 0 RAMPN IBIAS VBP RAMP RAMPB STOP lysca_ramp_n

* wiring of the drawn core between the ZCD and the ramp sources: the net's
* capacitance in the extracted lysca_mdac less that of the three leaves
CWSTOP STOP 0 26.9f

* ammeters on the ramp outputs
VMP RAMPP OUTP 0
VMN OUTN RAMPN 0

* ------------------------------------------------------------------------------
* Loads on OUT
* ------------------------------------------------------------------------------

* CLS units, plates held at VCM
XCLP OUTP XP sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=6 m=6
XCLN OUTN XN sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=6 m=6
RXP XP VCM 12.5
RXN XN VCM 12.5

* next stage, with its bottom-plate switch
XNCP OUTP NBP sky130_fd_pr__cap_mim_m3_1 w={1.58*side} l={1.58*side}
XNCN OUTN NBN sky130_fd_pr__cap_mim_m3_1 w={1.58*side} l={1.58*side}
RNBP NBP VCM 100
RNBN NBN VCM 100

* wiring
CWP OUTP 0 0.2p
CWN OUTN 0 0.2p

* presets
XPP OUTP PRESET 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPN OUTN PRESETB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Summing nodes
* ------------------------------------------------------------------------------

* C2 through its feedback switches
XC2P VXP B2P sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=2 m=2
XC2N VXN B2N sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=2 m=2
RF2P B2P OUTP 75
RF2N B2N OUTN 75

* C1 on the reference plates
XC1P VXP B1P sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=6 m=6
XC1N VXN B1N sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult=6 m=6
RR1P B1P REFP 50
RR1N B1N REFN 50
CWXP VXP 0 20f
CWXN VXN 0 20f

* top-plate hold
XHPN VXP HOLD VCM 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHPP VXP HOLDB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHNN VXN HOLD VCM 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHNP VXN HOLDB VCM AVDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ==============================================================================
* Stimulus
* ==============================================================================
* Two conversions 25 ns apart; the second is measured, so every node starts
* from where the previous conversion left it. VX is held at VCM while OUT is
* preset to its rails, then the C1 plates step by a third of the travel, so
* VX crosses when OUTP sits at AVDD/2 + residue/2. The preset ends 6 ns before
* the hold, because the hold switches settle VX slowly at ss_cold.

.param travel={vdd/2 + residue/2}
VREFP REFP_SRC 0 PWL(0n 0.9 6n 0.9 6.1n {0.9 - travel/3} 13.9n {0.9 - travel/3} 14n 0.9 31n 0.9 31.1n {0.9 - travel/3} 38.9n {0.9 - travel/3} 39n 0.9)
VREFN REFN_SRC 0 PWL(0n 0.9 6n 0.9 6.1n {0.9 + travel/3} 13.9n {0.9 + travel/3} 14n 0.9 31n 0.9 31.1n {0.9 + travel/3} 38.9n {0.9 + travel/3} 39n 0.9)
RREFP REFP_SRC REFP 1
RREFN REFN_SRC REFN 1

VHOLD HOLD 0 PWL(0n {vdd} 5n {vdd} 5.1n 0 13.9n 0 14n {vdd} 30n {vdd} 30.1n 0 38.9n 0 39n {vdd})
VHOLDB HOLDB 0 PWL(0n 0 5n 0 5.1n {vdd} 13.9n {vdd} 14n 0 30n 0 30.1n {vdd} 38.9n {vdd} 39n 0)
VPRESET PRESET 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 21n 0 21.1n {vdd} 24n {vdd} 24.1n 0)
VPRESETB PRESETB 0 PWL(0 0 2n 0 2.1n {vdd} 21n {vdd} 21.1n 0 24n 0 24.1n {vdd})
VRAMP RAMP 0 PWL(0n 0 6.25n 0 6.35n {vdd} 12.5n {vdd} 12.6n 0 31.25n 0 31.35n {vdd} 37.5n {vdd} 37.6n 0)
VRAMPB RAMPB 0 PWL(0n {vdd} 6.25n {vdd} 6.35n 0 12.5n 0 12.6n {vdd} 31.25n {vdd} 31.35n 0 37.5n 0 37.6n {vdd})

* ==============================================================================
* Run
* ==============================================================================
* Three residues at the nominal units, then the fastest ramp, whose units of
* 8.76 um on the cap-high corner hold the 180 fF of a cap-low unit. The
* current counts as steered once both sides have fallen to half their value
* at the crossing. The spread is that of the three nominal cases, and the
* latest steered current, counted from the rise of RAMP, must fall within its
* 6.25 ns.

.tran 10p 40n

.control
set num_threads=1
set cases = ( nominal_low nominal_mid nominal_high fast_low fast_mid fast_high )
set residues = ( -0.5 0 0.5 -0.5 0 0.5 )
set sides = ( 10 10 10 8.76 8.76 8.76 )
let worst = 0
let worst_steer = 0
let worst_overshoot = 0
let nominal_max = -1e3
let nominal_min = 1e3
let latest = 0
foreach k 1 2 3 4 5 6
  set case = $cases[$k]
  alterparam residue = $residues[$k]
  alterparam side = $sides[$k]
  reset
  save v(vxp) v(vxn) v(stop) v(outp) v(outn) i(vmp) i(vmn)
  run
  let vx = v(vxp) - v(vxn)
  let out = v(outp) - v(outn)
  meas tran t_cross_$case when vx=0 rise=1 from=31.35n
  meas tran t_stop_$case when v(stop)=$&half rise=1 from=31.35n
  let crossing = t_cross_$case
  meas tran i_ramp_p_$case find i(vmp) at=$&crossing
  meas tran i_ramp_n_$case find i(vmn) at=$&crossing
  let steered_p = i_ramp_p_$case / 2
  let steered_n = i_ramp_n_$case / 2
  meas tran t_steer_p_$case when i(vmp)=$&steered_p fall=1 from=$&crossing
  meas tran t_steer_n_$case when i(vmn)=$&steered_n fall=1 from=$&crossing
  let speed = deriv(out)
  meas tran slope_$case find speed at=$&crossing
  meas tran out_cross_$case find out at=$&crossing
  meas tran out_end_$case find out at=38.5n
  let delay = 1e9 * (t_stop_$case - t_cross_$case)
  let steer = 1e9 * (max(t_steer_p_$case, t_steer_n_$case) - t_cross_$case)
  let slope = 1e-9 * slope_$case / 2
  let overshoot = 1e3 * (out_end_$case - out_cross_$case)
  echo "zcd_delay_ns_$case = $&delay"
  echo "zcd_steer_delay_ns_$case = $&steer"
  echo "zcd_slope_v_ns_$case = $&slope"
  echo "zcd_overshoot_mv_$case = $&overshoot"
  let worst = max(worst, delay)
  let worst_steer = max(worst_steer, steer)
  let worst_overshoot = max(worst_overshoot, overshoot)
  let latest = max(latest, 1e9 * (max(t_steer_p_$case, t_steer_n_$case) - 31.25n))
  if $k le 3
    let nominal_max = max(nominal_max, overshoot)
    let nominal_min = min(nominal_min, overshoot)
  end
end
let spread = nominal_max - nominal_min
echo "zcd_delay_ns = $&worst"
echo "zcd_steer_delay_ns = $&worst_steer"
echo "zcd_overshoot_mv = $&worst_overshoot"
echo "zcd_overshoot_spread_mv = $&spread"
echo "zcd_steered_after_ramp_ns = $&latest"
.endc

.end
