* Lysca op-amp: open-loop gain and bandwidth

* ==============================================================================
* opamp_open.sp : open-loop gain and bandwidth of one op-amp
* ==============================================================================
* The op-amp bench without its clocked copy, for a drawn op-amp whose
* extracted netlist makes the transient run costly. It prints A, its chord
* over the fine phase's excursion, the output range, f_u and the open-loop tau
* at every corner.

.include bench/include/opamp_fixture.sp

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save OUTPA OUTNA INPA INNA

* gain against output, unity feedback offset by VSW
dc VSW -0.9 0.9 0.02
let vod = v(OUTPA) - v(OUTNA)
let verr = v(INPA) - v(INNA)
let vcmo = (v(OUTPA) + v(OUTNA)) / 2
wrdata opamp_dc.txt vod verr vcmo

* open loop at VSW = 0
ac dec 20 1k 100G
let gr = real(v(OUTPA) - v(OUTNA))
let gi = imag(v(OUTPA) - v(OUTNA))
wrdata opamp_ac.txt gr gi
.endc

.end
