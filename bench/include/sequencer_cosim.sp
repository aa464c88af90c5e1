* ==============================================================================
* sequencer_cosim.sp : sequencer in Verilator through d_cosim
* ==============================================================================
* The library is built by `make cosim`. DVDD and DVSS are unconnected here, so
* this fixture draws no sequencer power (the power bench uses kit cells).

.subckt lysca_sequencer_cosim DVDD DVSS RST_N SPHI1 SPHI1E SPHI2 SPHI2E
+ SPRESET SRAMP SFINE SCLSA SLATCH

* reset at half the supply
aclkin [RST_N] [drst_n] sequencer_in
.model sequencer_in adc_bridge (in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=100p fall_delay=100p)

* The clock is a digital oscillator, not an analog pulse through the bridge:
* each corner of an analog pulse is a breakpoint, and its four a tick cost a
* fifth of a stage run while only the bridge saw them. Its edges fall where
* the kit-cell deck's clock crosses DVDD/2 plus the bridge's 100 ps (rising
* at 0.15 ns + k 3.125 ns), high from time zero.
vclkctl clkctl 0 0
aclk clkctl dclk clock_oscillator
.model clock_oscillator d_osc (cntl_array=[-1 1] freq_array=[320meg 320meg]
+ duty_cycle=0.5 init_phase=162.72 rise_delay=1p fall_delay=1p)

* d_cosim takes each vector from its MSB down, 100 ps from input to output
asequencer [drst_n dclk] [dlatch dclsa dfine dramp dpreset dphi2e dphi2 dphi1e dphi1]
+ null sequencer_model
.model sequencer_model d_cosim simulation="$ROOT/build/cosim/lysca_sequencer.so" delay=100p

* outputs on the sequencer supply with 100 ps edges
aphaseout [dphi1 dphi1e dphi2 dphi2e dpreset dramp dfine dclsa dlatch]
+ [SPHI1 SPHI1E SPHI2 SPHI2E SPRESET SRAMP SFINE SCLSA SLATCH] sequencer_out
.model sequencer_out dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=100p t_fall=100p)

.ends lysca_sequencer_cosim
