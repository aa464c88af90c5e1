* ==============================================================================
* sampler_tracking.sp : three samplers and two sub-ADC delays tracking ramps
* ==============================================================================
* Circuit and measures of the tracking delay and of the delay matched to it in
* front of the comparators. The deck that includes this file saves the nodes
* and runs the transient before it, and can read the delays after it.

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

.include spice/lysca_subadc.spice
.include spice/lysca_comparator.spice
.include spice/lysca_ladder.spice

.control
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
.endc
