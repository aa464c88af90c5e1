* sequencer and phase drivers, timing at the switch gates
* ==============================================================================
* sequencer.sp : cosimulated sequencer driving lysca_drivers
* ==============================================================================

.include include/sequencer_cosim.sp


* ------------------------------------------------------------------------------
* Supplies and reset
* ------------------------------------------------------------------------------

vavdd  avdd_src 0 {vdd}
ravdd  avdd_src AVDD 2
vdvdd  dvdd_src 0 {dvdd}
rdvdd  dvdd_src DVDD 2

* the clock is the cosimulation's own, at the instants an analog clock with
* 50 % points at 0.05 ns + k 3.125 ns would give
* released between the rising clock edges at 12.65 and 15.78 ns, so tick 0 of
* the first conversion is the edge at 15.78 ns
vrst   rst_src 0 pwl(0 0 14n 0 14.1n {dvdd})
rrst   rst_src RST_N 50

* ------------------------------------------------------------------------------
* Sequencer and drivers
* ------------------------------------------------------------------------------

xsequencer DVDD 0 RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA
+ SLATCH lysca_sequencer_cosim

xdrivers AVDD 0 SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PRESET PRESETB RAMP RAMPB COARSE
+ COARSEB FINE FINEB CLSA CLSAB STROBE lysca_drivers

* ------------------------------------------------------------------------------
* Gate loads of the stage (estimates, switch gates and their wiring)
* ------------------------------------------------------------------------------

cphi1     PHI1    0 1.1p
cphi1b    PHI1B   0 0.7p
cphi1e    PHI1E   0 0.16p
cphi1eb   PHI1EB  0 0.22p
cphi2     PHI2    0 0.15p
cphi2b    PHI2B   0 0.15p
cpreset   PRESET  0 0.05p
cpresetb  PRESETB 0 0.05p
cramp     RAMP    0 0.25p
crampb    RAMPB   0 0.05p
ccoarse   COARSE  0 0.1p
ccoarseb  COARSEB 0 0.1p
cfine     FINE    0 0.05p
cfineb    FINEB   0 0.05p
cclsa     CLSA    0 0.1p
cclsab    CLSAB   0 0.1p
cstrobe   STROBE  0 0.1p
cphi2e    PHI2E   0 0.05p

* ------------------------------------------------------------------------------
* Run: two conversions, measured on the second
* ------------------------------------------------------------------------------
* Tick 0 of conversion k (k = 1, 2) is the clock edge at 15.675 ns + (k-1) 50 ns.

.tran 50p 117n

.control
set num_threads=1
save v(PHI1) v(PHI1B) v(PHI1E) v(PHI1EB) v(PHI2) v(PHI2B) v(PHI2E) v(PRESET)
+ v(PRESETB) v(RAMP) v(RAMPB) v(COARSE) v(COARSEB) v(FINE) v(FINEB) v(CLSA)
+ v(CLSAB) v(STROBE) v(AVDD) v(avdd_src) i(vavdd)
run

let half = mean(v(avdd_src))/2
let t2 = 15.675e-9 + 50e-9

* strobe after the sampling instant
meas tran strobe_at  when v(STROBE)=half rise=1 td=$&t2
meas tran sample_at  when v(PHI1E)=half fall=1 td=$&t2
let strobe_lag = (strobe_at - sample_at)*1e9
echo "strobe_lag_ns = $&strobe_lag"

* end of conversion: PHI2E falls first
meas tran phi2e_fall  when v(PHI2E)=half  fall=1 td=$&t2
meas tran phi2_fall   when v(PHI2)=half   fall=1 td=$&t2
meas tran phi2b_rise  when v(PHI2B)=half  rise=1 td=$&t2
meas tran clsa_fall   when v(CLSA)=half   fall=1 td=$&t2
meas tran clsab_rise  when v(CLSAB)=half  rise=1 td=$&t2
meas tran fine_fall   when v(FINE)=half   fall=1 td=$&t2
meas tran fineb_rise  when v(FINEB)=half  rise=1 td=$&t2
compose releases values $&phi2_fall $&phi2b_rise $&clsa_fall $&clsab_rise $&fine_fall $&fineb_rise
let release_first = vecmin(releases)
let phi2_release = (release_first - phi2e_fall)*1e9
echo "phi2_release_ns = $&phi2_release"

* non-overlap at the input plates
meas tran phi1_fall  when v(PHI1)=half fall=1 td=$&t2
meas tran phi2_rise  when v(PHI2)=half rise=1 td=$&t2
let gap_phi1_phi2 = (phi2_rise - phi1_fall)*1e9
let gap_phi1e_phi1 = (phi1_fall - sample_at)*1e9
echo "nonoverlap_ns = $&gap_phi1_phi2"
echo "nonoverlap_ns = $&gap_phi1e_phi1"

* AVDD power over one whole conversion, the window of the edge check
let pdrivers = -v(AVDD)*i(vavdd)
let from_time = t2 - 0.25e-9
let to_time = from_time + 50e-9
meas tran pdrivers_avg avg pdrivers from=$&from_time to=$&to_time
let driver_power = pdrivers_avg*1e3
echo "driver_power_mw = $&driver_power"

* waveforms for the edge and skew check
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(PHI1) v(PHI1B) v(PHI1E) v(PHI1EB) v(PHI2) v(PHI2B)
+ v(PHI2E) v(PRESET) v(PRESETB) v(RAMP) v(RAMPB) v(COARSE) v(COARSEB) v(FINE)
+ v(FINEB) v(CLSA) v(CLSAB) v(STROBE)
.endc

.end
