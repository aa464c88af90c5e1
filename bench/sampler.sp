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

.control
set num_threads=1
save v(AVDD) v(INL) v(INM) v(INH) v(xlow.bp0) v(xmid.bp0) v(xhigh.bp0) v(VXPL) v(VXPM) v(VXPH)
+ v(xdelay_outer.sp) v(xdelay_outer.sn) v(xdelay_mid.sp) v(DPHI1E) v(STROBE) v(VSP) v(VSN)
tran 20p 19n
.endc

* the tracking part and its delays, read after the run
.include bench/include/sampler_tracking.sp

.control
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
