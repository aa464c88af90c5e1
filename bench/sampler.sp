* sampler : tracking delay of the bottom plates against input level
* ==============================================================================
* sampler.sp : tracking delay of the bottom plates against input level
* ==============================================================================
* Three samplers track a 5 mV/ns ramp through 0.65, 0.9 and 1.15 V, the low
* end, middle and high end of each input. The delay is the time from the input
* crossing its level to the voltage across unit 0 of side P, v(BP0) - v(VXP),
* crossing the same level less VCM: the lag that bottom-plate sampling at the
* fall of PHI1E leaves in the sampled value.
*
* A delay that is linear in the level cancels between the two inputs of a
* differential signal; only its bow, (low + high)/2 - mid, distorts it.

.param slope=5m
.param low=0.65 mid=0.9 high=1.15

vavdd AVDD 0 {vdd}
vcm   VCM   0 0.9
vrefp VREFP 0 1.15
vrefn VREFN 0 0.65

* tracking: input and top-plate switches closed, reference and feedback open
vphi1   PHI1   0 {vdd}
vphi1b  PHI1B  0 0
vphi1e  PHI1E  0 {vdd}
vphi1eb PHI1EB 0 0
vphi2   PHI2   0 0
vphi2b  PHI2B  0 {vdd}
vd      D      0 0

* ramps through each level at 15 ns, seven time constants of the slow cold
* corner (2 ns) after they start; both inputs alike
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

.control
set num_threads=1
save v(INL) v(INM) v(INH) v(xlow.bp0) v(xmid.bp0) v(xhigh.bp0) v(VXPL) v(VXPM) v(VXPH)
tran 20p 19n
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
.endc

.end
