* comparator : decision time, offset, kickback and power of one comparator
* ==============================================================================
* comparator.sp : decision time, offset, kickback and power of one comparator
* ==============================================================================

.param vcm=0.9 lrefp=1.15 lrefn=0.65

* timing of the stage, one strobe every 50 ns
* Edge times are written out (see subadc.sp).
.param period=50n
.param strobe_at=18.95n strobe_width=27.8n

* input program
* The comparator sits on taps T9 and T7, a threshold of 62.5 mV. Four test
* strobes at -20, +1, -1 and +20 mV from it come first, then a sweep up and a
* sweep down of points spaced by step, one point a strobe. The deck runs twice:
* the second run centres the tests and sweeps on the threshold that the first
* run's sweeps found, because at ss_cold the comparator's own offset is about
* 1 mV and would leave a test step almost no overdrive.
.param threshold=62.5m points=40 step=0.25m
.param tests=4
.param window={points*period}
.param first={((100p - strobe_at)/period - (points - 1)/2)*step}
.param last={((window - strobe_at)/period - (points - 1)/2)*step}
.param t1={tests*period}
.param t2={t1 + window}
.param stop={t2 + window}

* supplies and references
vavdd avdd_s 0 {vdd}
ravdd avdd_s AVDD 2
vlrefp lrefp_s 0 {lrefp}
rlrefp lrefp_s LREFP 20
vlrefn lrefn_s 0 {lrefn}
rlrefn lrefn_s LREFN 20
xladder 0 LREFP LREFN T3 T5 T7 T9 T11 T13 lysca_ladder

* differential input, each side through 50 ohm
vdiff vd 0 pwl(
+ 0                   {threshold - 20m}
+ {period}            {threshold - 20m}
+ {period + 100p}     {threshold + 1m}
+ {2*period}          {threshold + 1m}
+ {2*period + 100p}   {threshold - 1m}
+ {3*period}          {threshold - 1m}
+ {3*period + 100p}   {threshold + 20m}
+ {t1}                {threshold + 20m}
+ {t1 + 100p}         {threshold + first}
+ {t2}                {threshold + last}
+ {t2 + 100p}         {threshold - first}
+ {stop}              {threshold - last})
evinp vinp_s 0 vol='vcm + 0.5*v(vd)'
evinn vinn_s 0 vol='vcm - 0.5*v(vd)'
rvinp vinp_s VINP 50
rvinn vinn_s VINN 50

* strobe, a kit buffer on its own supply as in the drivers
vdrv vdrv_s 0 {vdd}
rdrv vdrv_s VDRV 2
vstrobe strobe_s 0 pulse(0 {vdd} {strobe_at} 100p 100p {strobe_width} {period})
rstrobe strobe_s STROBE_IN 50
xbuf STROBE_IN 0 0 VDRV VDRV STROBE sky130_fd_sc_hd__buf_4

xdut AVDD 0 VINP VINN T9 T7 STROBE OUT OUTB lysca_comparator

* decision line across the drawn core (240 fF in its extraction) and the
* sampler's gates
cout OUT 0 0.3p

* for the first pass
.csparam half_supply={vdd/2}
.csparam first_strobe={strobe_at}
.csparam strobe_period={period}
.csparam up_sweep={t1 + strobe_at}
.csparam down_sweep={t2 + strobe_at}

.save v(vd) v(vinp_s) v(vinn_s) v(VINP) v(VINN) v(STROBE) v(OUT) i(vavdd) v(avdd_s)
* Decisions within 1 mV of a threshold came out at random with the default
* reltol, so the accuracy is raised.
.option reltol=1e-4
.tran 50p {stop} 0 2n

.control
set num_threads=1

* first pass: the comparator's own threshold, midway between the sweep points
* on either side of its flip up and of its flip down
run
let up_from = up_sweep + 10n
let down_from = down_sweep + 10n
meas tran up_at when v(OUT)=half_supply rise=1 from=$&up_from
meas tran down_at when v(OUT)=half_supply fall=1 from=$&down_from
let up_strobe = first_strobe + floor((up_at - first_strobe)/strobe_period)*strobe_period
let down_strobe = first_strobe + floor((down_at - first_strobe)/strobe_period)*strobe_period
meas tran up_level find v(vd) at=$&up_strobe
meas tran down_level find v(vd) at=$&down_strobe
let own = (up_level + down_level)/2
let own_mv = 1e3*own
echo "own_threshold_mv = $&own_mv"

* second pass: the test strobes step from that threshold
alterparam threshold = $&own
reset
run

* power at 20 MS/s, whole cycles
let comparator_draw = -i(vavdd)*v(avdd_s)*1e6
meas tran power_uw avg comparator_draw

set wr_singlescale
set wr_vecnames
wrdata comparator_run.txt v(VINP) v(VINN) v(STROBE) v(OUT) v(vinp_s) v(vinn_s)
.endc
.end
