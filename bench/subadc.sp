* subadc : threshold search of the six comparators on the ladder
* ==============================================================================
* subadc.sp : threshold search of the six comparators on the ladder
* ==============================================================================

.param vcm=0.9 lrefp=1.15 lrefn=0.65

* timing of the stage, one strobe every 50 ns
* The strobe source rises at tick 6 plus 0.2 ns and falls at tick 15. The
* times are written out, because a pulse whose fall was computed to land on
* 46.875 ns stopped ngspice with a timestep too small.
.param period=50n
.param strobe_at=18.95n strobe_width=27.8n

* input sweep
* Each threshold gets its own window of points spaced by step, one point a
* strobe. The input ramps slowly, so each strobe sees the next point, and
* jumps between windows at a tick 0, far from any strobe.
.param points=14 step=4.5m warmup=2
.param window={points*period}
.param first={((100p - strobe_at)/period - (points - 1)/2)*step}
.param last={((window - strobe_at)/period - (points - 1)/2)*step}
.param t0={warmup*period}
.param stop={t0 + 6*window}

* supplies and references
vavdd avdd_s 0 {vdd}
ravdd avdd_s AVDD 2
vlrefp lrefp_s 0 {lrefp}
rlrefp lrefp_s LREFP 20
vlrefn lrefn_s 0 {lrefn}
rlrefn lrefn_s LREFN 20

* differential input, each side through 50 ohm
vdiff vd 0 pwl(
+ 0                    {-0.3125 + first}
+ {t0 + 100p}          {-0.3125 + first}
+ {t0 + window}        {-0.3125 + last}
+ {t0 + window + 100p} {-0.1875 + first}
+ {t0 + 2*window}      {-0.1875 + last}
+ {t0 + 2*window + 100p} {-0.0625 + first}
+ {t0 + 3*window}      {-0.0625 + last}
+ {t0 + 3*window + 100p} {0.0625 + first}
+ {t0 + 4*window}      {0.0625 + last}
+ {t0 + 4*window + 100p} {0.1875 + first}
+ {t0 + 5*window}      {0.1875 + last}
+ {t0 + 5*window + 100p} {0.3125 + first}
+ {stop}               {0.3125 + last})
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

xdut AVDD 0 VINP VINN LREFP LREFN STROBE D0 D1 D2 D3 D4 D5 lysca_subadc
.include spice/lysca_subadc.spice

* decision lines across the drawn core (240 fF each in its extraction) and
* the sampler's gates
cl0 D0 0 0.3p
cl1 D1 0 0.3p
cl2 D2 0 0.3p
cl3 D3 0 0.3p
cl4 D4 0 0.3p
cl5 D5 0 0.3p

.save v(VINP) v(VINN) v(STROBE) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
+ i(vavdd) v(avdd_s) i(vlrefp) v(LREFP) v(LREFN)
* At the default reltol a point within about 1 mV of a threshold decides at
* random. The threshold fit allows two such misfits, and the 4.5 mV steps
* set its resolution, so the accuracy is left at its default.
.tran 50p {stop} 0 2n

.control
set num_threads=1
run

* power at 20 MS/s, whole cycles
let comparator_draw = -i(vavdd)*v(avdd_s)*1e6
let ladder_draw = -i(vlrefp)*(v(LREFP) - v(LREFN))*1e6
meas tran comparator_power_uw avg comparator_draw
meas tran ladder_power_uw avg ladder_draw
let total_power = comparator_power_uw + ladder_power_uw
echo "power_uw = $&total_power"

set wr_singlescale
set wr_vecnames
wrdata subadc_decisions.txt v(VINP) v(VINN) v(STROBE) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5)
.endc
.end
