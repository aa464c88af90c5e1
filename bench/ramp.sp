* Lysca ramp sources: current, output resistance over the swing and slope

* ==============================================================================
* Circuit
* ==============================================================================
* The stage uses OUTP from AVSS up to AVDD/2 + 0.4 V (0.25 V of residue and
* 0.15 V of overshoot) and OUTN from AVDD down to AVDD/2 - 0.4 V. One pair of
* sources is held on with OUT on a swept source, the other pair charges
* 1.83 pF from the rails in the RAMP window of two conversions.

.csparam top={vdd/2 + 0.4}
.csparam bottom={vdd/2 - 0.4}
.csparam low={vdd/2 - 0.3}
.csparam high={vdd/2 + 0.3}
.csparam supply={vdd}

VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 2
* the bias block is no leaf of the MDAC core; its own file is read here for
* configurations that do not list it
.include spice/lysca_bias.spice
IBIAS AVDD IBIAS 50u
XB AVDD 0 IBIAS VBP lysca_bias

VSTOP STOP 0 0

* ------------------------------------------------------------------------------
* Sources on a swept output
* ------------------------------------------------------------------------------

XRPD AVDD 0 OUTPD IBIAS VBP ON OFF STOP lysca_ramp_p
XRND AVDD 0 OUTND IBIAS VBP ON OFF STOP lysca_ramp_n
VON ON 0 {vdd}
VOFF OFF 0 0
VOUTP OUTPD 0 0
VOUTN OUTND 0 {vdd}

* ------------------------------------------------------------------------------
* Sources charging 1.83 pF
* ------------------------------------------------------------------------------

XRP AVDD 0 RAMPP IBIAS VBP RAMP RAMPB STOP lysca_ramp_p
XRN AVDD 0 RAMPN IBIAS VBP RAMP RAMPB STOP lysca_ramp_n
VMP RAMPP OUTP 0
VMN OUTN RAMPN 0
CLP OUTP 0 1.83p
CLN OUTN 0 1.83p
XPP OUTP PRESET 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPN OUTN PRESETB AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* preset in tick 1, ramp in ticks 2 and 3 of two conversions
VPRESET PRESET 0 PWL(0n 0 3.125n 0 3.225n {vdd} 6.25n {vdd} 6.35n 0 53.125n 0 53.225n {vdd} 56.25n {vdd} 56.35n 0)
VPRESETB PRESETB 0 PWL(0n {vdd} 3.125n {vdd} 3.225n 0 6.25n 0 6.35n {vdd} 53.125n {vdd} 53.225n 0 56.25n 0 56.35n {vdd})
VRAMP RAMP 0 PWL(0n 0 6.25n 0 6.35n {vdd} 12.5n {vdd} 12.6n 0 56.25n 0 56.35n {vdd} 62.5n {vdd} 62.6n 0)
VRAMPB RAMPB 0 PWL(0n {vdd} 6.25n {vdd} 6.35n 0 12.5n 0 12.6n {vdd} 56.25n {vdd} 56.35n 0 62.5n 0 62.6n {vdd})

* ==============================================================================
* Run
* ==============================================================================

.control
set num_threads=1

* current and output resistance
dc voutp 0 $&supply 5m
let ip = i(voutp)
let rp = -1 / deriv(ip)
meas dc ramp_p_current find ip at=0.9
meas dc ramp_p_rmin min rp from=0 to=$&top
meas dc ramp_p_first find ip at=0
meas dc ramp_p_last find ip at=$&top
let current = 1e6 * ramp_p_current
let resistance = 1e-3 * ramp_p_rmin
let chord = 1e-3 * top / (ramp_p_first - ramp_p_last)
echo "ramp_p_current_ua = $&current"
echo "ramp_p_rout_kohm = $&resistance"
echo "ramp_p_rout_chord_kohm = $&chord"

dc voutn 0 $&supply 5m
let in = -i(voutn)
let rn = 1 / deriv(in)
let edge = supply - 0.01
meas dc ramp_n_current find in at=0.9
meas dc ramp_n_rmin min rn from=$&bottom to=$&edge
meas dc ramp_n_first find in at=$&edge
meas dc ramp_n_last find in at=$&bottom
let current = 1e6 * ramp_n_current
let resistance = 1e-3 * ramp_n_rmin
let chord = 1e-3 * (edge - bottom) / (ramp_n_first - ramp_n_last)
echo "ramp_n_current_ua = $&current"
echo "ramp_n_rout_kohm = $&resistance"
echo "ramp_n_rout_chord_kohm = $&chord"

* slope where the crossings fall, second conversion
save v(outp) v(outn) i(vmp) i(vmn)
reset
tran 10p 64n 0 50p
meas tran p_start when v(outp)=$&low rise=1 from=56.3n
meas tran p_end when v(outp)=$&top rise=1 from=56.3n
meas tran p_min min i(vmp) from=p_start to=p_end
meas tran p_max max i(vmp) from=p_start to=p_end
meas tran n_start when v(outn)=$&high fall=1 from=56.3n
meas tran n_end when v(outn)=$&bottom fall=1 from=56.3n
meas tran n_min min i(vmn) from=n_start to=n_end
meas tran n_max max i(vmn) from=n_start to=n_end
let ramp_p_slope_min = 1e-9 * p_min / 1.83e-12
let ramp_p_slope_max = 1e-9 * p_max / 1.83e-12
let ramp_n_slope_min = 1e-9 * n_min / 1.83e-12
let ramp_n_slope_max = 1e-9 * n_max / 1.83e-12
echo "ramp_p_slope_min_v_ns = $&ramp_p_slope_min"
echo "ramp_p_slope_max_v_ns = $&ramp_p_slope_max"
echo "ramp_n_slope_min_v_ns = $&ramp_n_slope_min"
echo "ramp_n_slope_max_v_ns = $&ramp_n_slope_max"
.endc

.end
