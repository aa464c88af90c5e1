* Lysca power: whole circuit with the sequencer as kit cells, eight conversions

.include bench/include/stage_fixture.sp
.include $ROOT/build/synth/lysca_sequencer_cells.spice
.param reset_release=10n

* clock through 50 ohm for the kit cells
VCLK CLK_SRC 0 PULSE(0 {dvdd} 0 100p 100p 1.4625n 3.125n)
RCLK CLK_SRC CLK 50

XSEQ DVDD 0 CLK RST_N SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH
+ lysca_sequencer_cells

VAVDD AVDD_SRC 0 {vdd}

* input alternates between +0.4 V and -0.4 V from one conversion to the next
VVINP VINP_SRC 0 PULSE(0.7 1.1 40.5n 100p 100p 49.9n 100n)
VVINN VINN_SRC 0 PULSE(1.1 0.7 40.5n 100p 100p 49.9n 100n)
RVINP VINP_SRC VINP 50
RVINN VINN_SRC VINN 50

.options klu
.tran 100p 465n

.control
set num_threads=1
save i(vavdd) i(vdvdd) i(vvrefp) i(vvrefn) i(vlrefp) i(vlrefn) i(vvcm) v(avdd_src) v(dvdd_src)
run

* eight whole conversions after the first
meas tran avdd_volts avg v(avdd_src) from=62.5n to=462.5n
meas tran dvdd_volts avg v(dvdd_src) from=62.5n to=462.5n
meas tran avdd_current avg i(vavdd) from=62.5n to=462.5n
meas tran dvdd_current avg i(vdvdd) from=62.5n to=462.5n
meas tran vrefp_current avg i(vvrefp) from=62.5n to=462.5n
meas tran vrefn_current avg i(vvrefn) from=62.5n to=462.5n
meas tran lrefp_current avg i(vlrefp) from=62.5n to=462.5n
meas tran lrefn_current avg i(vlrefn) from=62.5n to=462.5n
meas tran vcm_current avg i(vvcm) from=62.5n to=462.5n

* the bias input is fed from AVDD, so AVDD's figure holds it
let analog = -1e3 * avdd_current * avdd_volts
let digital = -1e3 * dvdd_current * dvdd_volts
let references = -1e3 * (vrefp_current * 1.15 + vrefn_current * 0.65 + lrefp_current * 1.15 + lrefn_current * 0.65 + vcm_current * 0.9)
let total = analog + digital + references
echo "avdd_power_mw = $&analog"
echo "dvdd_power_mw = $&digital"
echo "reference_power_mw = $&references"
echo "power_mw = $&total"
.endc

.end
