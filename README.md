<!-- ========================================================================== -->
<!-- README.md : Lysca front pipeline stage, datasheet summary                  -->
<!-- ========================================================================== -->

# Lysca

Lysca is the fully differential front stage of a 10-bit, 20 MS/s pipelined ADC
on SKY130. It resolves 2.5 bits with six StrongARM comparators, subtracts the
decision times Vref and amplifies the difference by 4 with hybrid two-phase
charge transfer. In the coarse phase cascoded current sources ramp the outputs
until a zero-crossing detector (ZCD) stops them. In the fine phase a telescopic
op-amp settles the residue through correlated level-shifting (CLS) capacitors,
so the constant overshoot of the ramps and the supply error they carry are
removed. The circuits are hand-written SPICE on the 1.8 V devices of the PDK,
the MDAC core and its six leaves are drawn in Magic from the PDK's device
generators, the sequencer is SystemVerilog, and a real-number SystemVerilog
model of the stage takes its parameters from the block benches. The datasheet
is doc/datasheet.rst.

```
 VINP/VINN ──┬────────────► lysca_subadc (lysca_ladder on LREFP/LREFN, 6 x lysca_comparator) ──► D0..D5
             │                                   │ decisions
             ▼                                   ▼
      lysca_sampler (2 x 8 units, bottom-plate switches, reference DAC on VREFP/VREFN)
             │ VXP/VXN                           │ C2 on OUTP/OUTN
             ├──► lysca_zcd ──STOP──► lysca_ramp_p / lysca_ramp_n ──► OUTP/OUTN
             └──► lysca_opamp ──AMPP/AMPN──► lysca_cls (2 x 6 units) ──► OUTP/OUTN ──► next stage
 CLK 320 MHz ─► lysca_sequencer (SV) ─► lysca_drivers ─► PHI1 PHI1E PHI2 PHI2E PRESET RAMP COARSE FINE CLSA STROBE
 IBIAS 50 uA ─► lysca_bias ─► local mirrors in the ramps, the ZCD and the op-amp
```

## 1. Results

The table below gives the main figures. They come from `signoff run` on
signoff/lysca.toml and signoff/mdac.toml in a clean clone of commit de82298
(an empty HOME, 8 cores), and the datasheet gives every row. The stage, gain,
ripple, memory, start-up and power benches and the model bench's transistor
stage simulate the MDAC core extracted whole (lysca_mdac, 1.08 x 0.46 mm),
and the sub-ADC, drivers and bias from their schematics. signoff calls such
rows "schematic" because some block in each bench is not drawn. Noise is an
estimate from .noise, in which the sampled part is the charge trapped on the
VX islands over the sampling capacitance.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function, residue error after the fit, 33 levels | 3.9 mV | 0.74 mV | 0.84 mV at ss_hot | met |
| residue_error | 2 mV | 0.74 mV | 0.84 mV at ss_hot | met |
| gain_corners, fitted gain | 3.98 to 4.02 | 3.989 | 3.988 at ss_cold | met |
| gain_error, 10 mismatch samples | 0.5% | 0.18 to 0.26% | | met |
| comparator_threshold, mean + 3 sigma of 30 samples | 40 mV | 22.6 mV | | met |
| noise, input-referred | 200 uV | 87.5 uV | 99.4 uV at ff_hot | met |
| ripple, 20 mV pp at 3.1 MHz on AVDD | 1 mV | 0.25 mV | 0.36 mV at ff_hot | met |
| power | 2.5 mW | 2.46 mW | | met |
| loop_margin, cmfb_margin | 60 deg, 45 deg | | 87.8 deg, 88.3 deg | met |
| opamp_startup | 10 mV | 35.0 mV | 48.2 mV at ss_hot | open |
| model_agreement (model) | 0.5 mV | 4.65 mV | 4.65 mV at tt | open |
| sndr (model) | 56 dB | 59.6 dB | 59.0 dB at ff_hot | met |
| memory_mv, drift_mv (project rows) | 0.3 mV, 0.3 mV | 0.011, 0.069 mV | 0.298 mV at ss_cold, 0.140 mV at ff_hot | met |
| zcd_delay, zcd_delay_slow (project rows) | 0.5 ns, 0.43 ns | 0.334 ns | 0.358 ns at ss_hot | met |
| logic, reset, flow slacks and routing | 0 | 0, 0, 0.059 ns, 0.225 ns, 0 | | met |
| DRC and LVS of the seven drawn cells | 0 errors, match | 7 of 7 | | met |
| VX to OUT coupling, sampler and whole core | 0.2 fF | 0 fF | | met |
| sampler_tracking_bow, sampler_skew (project rows, extracted) | 41 ps, 0.7 ns | | 31.9 ps, 0.28 ns | met |
| opamp_unity (project row, extracted op-amp) | 650 MHz | | 986 MHz | met |
| cls_pole, ramp_p_rout (project rows) | 1.6 GHz, 200 kohm | | 0.36 GHz at ss_cold, 159 kohm at ff_hot | open |

The open rows are listed with their figures and attempts in signoff/pending,
with the plan's budgets that are not met yet (loop gain at the ends of the
op-amp's excursion, steering delay with slow transistors, the crossed
corners). On the whole core the coarse output overshoots by
104 to 234 mV, each op-amp output moves 145 to 292 mV to remove it, and the
fine phase leaves the residue error above.

## 2. Use

Three commands build and check the stage. `make` builds the sequencer for
d_cosim and runs the stage bench at the typical corner, printing its figures.
`make test` runs what CI runs: `make build` (the sequencer for d_cosim and as
kit cells, the drawn core with `make layout`, its extracted netlists with
`make extract` and the model with Verilator), the unit tests of the
measurement code, then `signoff run` whole on each configuration in signoff/,
then prints the open items of signoff/pending. `make crossed` runs the block
benches at the crossed corners, outside CI, then the stage bench on the whole
extracted core at the three crossings where a block bench misses a budget of
the plan, and writes both tables to doc/crossed_corners.md.

The following tools are needed, each on the PATH:

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and libngspice | every bench, d_cosim |
| Verilator | the sequencer inside ngspice (vlnggen), and the stage model |
| Yosys with read_slang | synthesis of the sequencer onto sky130_fd_sc_hd |
| Icarus Verilog and cocotb | the sequencer's self-checking bench and reset test, the model's tests |
| OpenROAD flow scripts ($FLOW_HOME) | the sequencer's flow on sky130hd |
| Magic and Netgen | drawing the MDAC core, its extraction and LVS |
| KLayout | DRC of the drawn cells, cutting the leaves from the core's GDS, and the layout pictures |
| sky130A PDK ($PDK_ROOT) | device models, device generators and standard cells |
| Python 3 with numpy, pytest and matplotlib | measurement scripts, their tests and the plots |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |


## 3. CPU time

Each ngspice run is single-threaded, and the whole CI must stay under 200 CPU
minutes so that it lands on a two-core machine within 120 minutes. In the
clean-CI run of commit 80f12e6, .ci/run printed 160.9 CPU minutes for
signoff/lysca.toml and 13.8 for signoff/mdac.toml, 174.7 in all, and took 28
wall minutes on eight cores; every figure of that run equals the one of the
run of commit de82298 that the results above name. The minutes of each run
below are the wall times of its run folder in the run of commit 80f12e6, in
which signoff ran eight simulations at once on eight cores, so they stand for
CPU minutes.

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| stage | 4 corners | 10.0 to 10.9 | 42 |
| ripple | 4 corners | 6.4 to 7.1 | 27 |
| model | 4 corners | 5.4 to 6.2 | 23 |
| gain | 10 samples at tt | 1.9 to 2.2 | 20 |
| subadc | 30 samples at tt | 0.3 to 0.5 | 12 |
| sndr | 4 corners | 2.4 to 2.7 | 10 |
| startup | 4 corners | 1.5 to 1.6 | 6 |
| memory | 4 corners | 1.1 to 1.7 | 6 |
| power | tt | 5.4 | 5.4 |
| flow, logic | once each | 2.4, under 0.1 | 2.4 |
| zcd, noise, loop | 4 corners each | 0.3 to 0.4 | 4 |
| planted faults of signoff/lysca.toml | 3 | | 3.3 (wall minutes of the check) |
| drawn core (signoff/mdac.toml), DRC, LVS, its benches and fault | | | 13.8 |

Every bench simulates Magic's extraction with the parallel fingers of a
device written as one instance (scripts/merge_fingers.py, design notes 2.5
and 2.7), the cosimulated sequencer takes its clock from a digital
oscillator, and the stage decks run with a 200 ps largest step (design note
2.6).

## 4. Documents

The datasheet (doc/datasheet.rst) describes the design, its ports, timing,
electrical characteristics, model, layout and verification. The review of the
plan and of the first cut is in doc/design_review.rst, every design failure
met so far with its cause and fix in doc/design_notes.rst, and the block
benches at the crossed corners in doc/crossed_corners.md. Open items stand in
signoff/pending.
