* sampler_tracking : tracking delay and the delay matched to it, alone
* ==============================================================================
* sampler_tracking.sp : the sampler bench without its strobe part
* ==============================================================================
* The model reads the tracking delay at three levels and the sub-ADC's
* matched delay; the strobe lag it takes from the sequencer bench. The strobe
* part of the sampler bench, a sampler and a sub-ADC deciding behind the
* drivers, takes about half of that bench's time and is left out here.

.control
set num_threads=1
save v(INL) v(INM) v(INH) v(xlow.bp0) v(xmid.bp0) v(xhigh.bp0) v(VXPL) v(VXPM) v(VXPH)
+ v(xdelay_outer.sp) v(xdelay_outer.sn) v(xdelay_mid.sp)
tran 20p 19n
.endc

.include bench/include/sampler_tracking.sp

.end
