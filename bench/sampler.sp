* sampler : tracking delay, its bow and the sub-ADC's skew
* ==============================================================================
* sampler.sp : tracking delay, its bow and the sub-ADC's skew
* ==============================================================================
* Three samplers track a 5 mV/ns ramp through 0.65, 0.9 and 1.15 V, the low
* end, middle and high end of each input. The delay is the time from the input
* crossing its level to the voltage across unit 0 of side P, v(BP0) - v(VXP),
* crossing the same level less VCM: the lag that bottom-plate sampling at the
* fall of PHI1E leaves in the sampled value.
*
* A delay that is linear in the level cancels between the two inputs of a
* differential signal; only its bow, (low + high)/2 - mid, distorts it.
*
* The comparators see the input through the sub-ADC's own input delay, which
* two sub-ADCs on the same ramps measure at the same levels, and at the strobe,
* which a sampler and a sub-ADC driven by lysca_drivers time against the fall
* of PHI1E. The skew at each level is the tracking delay less the matched
* delay plus that strobe lag, and skew_ns is the largest in magnitude.

.param slope=5m
.param low=0.65 mid=0.9 high=1.15

vavdd AVDD 0 {vdd}
vcm   VCM   0 0.9
vrefp VREFP 0 1.15
vrefn VREFN 0 0.65
vlrefp LREFP 0 1.15
vlrefn LREFN 0 0.65

* ------------------------------------------------------------------------------
* Tracking delay and matched delay
* ------------------------------------------------------------------------------

* tracking: input and top-plate switches closed, reference and feedback open
vphi1   PHI1   0 {vdd}
vphi1b  PHI1B  0 0
vphi1e  PHI1E  0 {vdd}
vphi1eb PHI1EB 0 0
vphi2   PHI2   0 0
vphi2b  PHI2B  0 {vdd}
vd      D      0 0

* ramps through each level at 15 ns, 14 ns after they start and long after
* the slowest delay here (1 ns) has settled; both inputs alike
vinl INL 0 pwl(0 {low - 14*slope}  1n {low - 14*slope}  21n {low + 6*slope})
vinm INM 0 pwl(0 {mid - 14*slope}  1n {mid - 14*slope}  21n {mid + 6*slope})
vinh INH 0 pwl(0 {high - 14*slope} 1n {high - 14*slope} 21n {high + 6*slope})

xlow  AVDD 0 INL INL VCM VREFP VREFN VXPL VXNL OUTPL OUTNL PHI1 PHI1B PHI1E PHI1EB
+ PHI2 PHI2B D D D D D D lysca_sampler
xmid  AVDD 0 INM INM VCM VREFP VREFN VXPM VXNM OUTPM OUTNM PHI1 PHI1B PHI1E PHI1EB
+ PHI2 PHI2B D D D D D D lysca_sampler
xhigh AVDD 0 INH INH VCM VREFP VREFN VXPH VXNH OUTPH OUTNH PHI1 PHI1B PHI1E PHI1EB
+ PHI2 PHI2B D D D D D D lysca_sampler

* OUT held as the op-amp would hold it
voutpl OUTPL 0 0.9
voutnl OUTNL 0 0.9
voutpm OUTPM 0 0.9
voutnm OUTNM 0 0.9
voutph OUTPH 0 0.9
voutnh OUTNH 0 0.9

* sub-ADCs in reset on the ramps: side P of the first at the low end, side N
* at the high end, side P of the second at the middle
vidle IDLE 0 0
xdelay_outer AVDD 0 INL INH LREFP LREFN IDLE DO0 DO1 DO2 DO3 DO4 DO5 lysca_subadc
xdelay_mid   AVDD 0 INM INM LREFP LREFN IDLE DM0 DM1 DM2 DM3 DM4 DM5 lysca_subadc

* ------------------------------------------------------------------------------
* Strobe lag and kick on the input pins
* ------------------------------------------------------------------------------
* The sequencer's outputs switch together on one clock edge: PHI1E falls and
* LATCH rises at 16 ns, and PHI1 falls half a tick later. The input sits at
* +0.25 V differential behind 50 ohm a side.

.param sample=16n

vsphi1  SPHI1_S  0 pwl(0 {vdd} {sample + 1.5625n} {vdd} {sample + 1.6625n} 0)
vsphi1e SPHI1E_S 0 pwl(0 {vdd} {sample} {vdd} {sample + 100p} 0)
vslatch SLATCH_S 0 pwl(0 0 {sample} 0 {sample + 100p} {vdd})
rsphi1  SPHI1_S  SPHI1  50
rsphi1e SPHI1E_S SPHI1E 50
rslatch SLATCH_S SLATCH 50
vsidle  SIDLE 0 0

xdrivers AVDD 0 SPHI1 SPHI1E SIDLE SIDLE SIDLE SIDLE SIDLE SIDLE SLATCH
+ DPHI1 DPHI1B DPHI1E DPHI1EB DPHI2 DPHI2B DPHI2E DPRESET DPRESETB DRAMP DRAMPB
+ DCOARSE DCOARSEB DFINE DFINEB DCLSA DCLSAB STROBE lysca_drivers

vsp VSP_S 0 1.025
vsn VSN_S 0 0.775
rsp VSP_S VSP 50
rsn VSN_S VSN 50

xsampled AVDD 0 VSP VSN VCM VREFP VREFN VXPS VXNS OUTPS OUTNS DPHI1 DPHI1B DPHI1E DPHI1EB
+ DPHI2 DPHI2B DS0 DS1 DS2 DS3 DS4 DS5 lysca_sampler
xsubadc AVDD 0 VSP VSN LREFP LREFN STROBE DS0 DS1 DS2 DS3 DS4 DS5 lysca_subadc
voutps OUTPS 0 0.9
voutns OUTNS 0 0.9

* strobe route to the comparators, estimated
cstrobe STROBE 0 60f

.include spice/lysca_drivers.spice
.include spice/lysca_subadc.spice
.include spice/lysca_comparator.spice
.include spice/lysca_ladder.spice

.control
set num_threads=1
save v(AVDD) v(INL) v(INM) v(INH) v(xlow.bp0) v(xmid.bp0) v(xhigh.bp0) v(VXPL) v(VXPM) v(VXPH)
+ v(xdelay_outer.sp) v(xdelay_outer.sn) v(xdelay_mid.sp) v(DPHI1E) v(STROBE) v(VSP) v(VSN)
tran 20p 19n

* tracking delay
let unit_low = v(xlow.bp0) - v(VXPL)
let unit_mid = v(xmid.bp0) - v(VXPM)
let unit_high = v(xhigh.bp0) - v(VXPH)

meas tran input_low when v(INL)=0.65 cross=1
meas tran input_mid when v(INM)=0.9 cross=1
meas tran input_high when v(INH)=1.15 cross=1
meas tran sampled_low when unit_low=-0.25 cross=1
meas tran sampled_mid when unit_mid=0 cross=1
meas tran sampled_high when unit_high=0.25 cross=1

let delay_low = 1e12 * (sampled_low - input_low)
let delay_mid = 1e12 * (sampled_mid - input_mid)
let delay_high = 1e12 * (sampled_high - input_high)
let delay_max = delay_low
if delay_mid > delay_max
  let delay_max = delay_mid
end
if delay_high > delay_max
  let delay_max = delay_high
end
let bow = (delay_low + delay_high) / 2 - delay_mid
echo "tracking_delay_low_ps = $&delay_low"
echo "tracking_delay_mid_ps = $&delay_mid"
echo "tracking_delay_high_ps = $&delay_high"
echo "tracking_delay_ps = $&delay_max"
echo "tracking_bow_ps = $&bow"

* matched delay in front of the comparators
meas tran matched_at_low when v(xdelay_outer.sp)=0.65 cross=1
meas tran matched_at_mid when v(xdelay_mid.sp)=0.9 cross=1
meas tran matched_at_high when v(xdelay_outer.sn)=1.15 cross=1
let matched_low = 1e12 * (matched_at_low - input_low)
let matched_mid = 1e12 * (matched_at_mid - input_mid)
let matched_high = 1e12 * (matched_at_high - input_high)
echo "matched_delay_low_ps = $&matched_low"
echo "matched_delay_mid_ps = $&matched_mid"
echo "matched_delay_high_ps = $&matched_high"

* strobe lag after the sampling instant at the switch gates
let half = mean(v(AVDD)) / 2
meas tran sample_at when v(DPHI1E)=$&half fall=1
meas tran strobe_at when v(STROBE)=$&half rise=1
let lag = 1e9 * (strobe_at - sample_at)
echo "strobe_lag_ns = $&lag"

* skew between the MDAC's and the comparators' view of the input
let skew_low = (delay_low - matched_low) / 1000 + lag
let skew_mid = (delay_mid - matched_mid) / 1000 + lag
let skew_high = (delay_high - matched_high) / 1000 + lag
let skew_worst = abs(skew_low)
if abs(skew_mid) > skew_worst
  let skew_worst = abs(skew_mid)
end
if abs(skew_high) > skew_worst
  let skew_worst = abs(skew_high)
end
echo "skew_low_ns = $&skew_low"
echo "skew_mid_ns = $&skew_mid"
echo "skew_high_ns = $&skew_high"
echo "skew_ns = $&skew_worst"

* kick of the opening top-plate switches on the input pins, up to the strobe
let kick_from = sample_at - 0.3e-9
let kick_to = strobe_at - 0.1e-9
meas tran pin_p_before find v(VSP) at=$&kick_from
meas tran pin_n_before find v(VSN) at=$&kick_from
meas tran pin_p_max max v(VSP) from=$&kick_from to=$&kick_to
meas tran pin_p_min min v(VSP) from=$&kick_from to=$&kick_to
meas tran pin_n_max max v(VSN) from=$&kick_from to=$&kick_to
meas tran pin_n_min min v(VSN) from=$&kick_from to=$&kick_to
let kick_worst = abs(pin_p_max - pin_p_before)
if abs(pin_p_min - pin_p_before) > kick_worst
  let kick_worst = abs(pin_p_min - pin_p_before)
end
if abs(pin_n_max - pin_n_before) > kick_worst
  let kick_worst = abs(pin_n_max - pin_n_before)
end
if abs(pin_n_min - pin_n_before) > kick_worst
  let kick_worst = abs(pin_n_min - pin_n_before)
end
let kick = 1e3 * kick_worst
echo "input_kick_mv = $&kick"
let pins = v(VSP) - v(VSN)
meas tran pins_before find pins at=$&kick_from
meas tran pins_max max pins from=$&kick_from to=$&kick_to
meas tran pins_min min pins from=$&kick_from to=$&kick_to
let kick_diff = 1e3 * abs(pins_max - pins_before)
if 1e3 * abs(pins_min - pins_before) > kick_diff
  let kick_diff = 1e3 * abs(pins_min - pins_before)
end
echo "input_kick_diff_mv = $&kick_diff"
.endc

.end
