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
signoff/lysca.toml and signoff/mdac.toml in a clean clone of commit 34b0143
(../shared/tools/clean-ci, 8 cores), and the datasheet gives every row. The
six leaves of the MDAC core are simulated from their extracted layouts in
every bench, joined by the schematic's wires with the core's OUT wiring as
capacitors, and the sub-ADC, drivers and bias from their schematics. signoff
calls such rows "schematic" because some block in each bench is not drawn.
Noise is an estimate from .noise.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function, residue error after the fit, 33 levels | 3.9 mV | 1.28 mV | 1.86 mV at ff_hot | met |
| residue_error | 2 mV | 1.28 mV | 1.86 mV at ff_hot | met |
| gain_corners, fitted gain | 3.98 to 4.02 | 3.994 | 3.989 at ss_cold | met |
| gain_error, 10 mismatch samples | 0.5% | 0.06 to 0.31% | | met |
| comparator_threshold, mean + 3 sigma of 30 samples | 40 mV | 22.9 mV | | met |
| noise, input-referred | 200 uV | | 79.6 uV at ff_hot | met |
| ripple, 20 mV pp at 3.1 MHz on AVDD | 1 mV | | 3.14 mV at ff_hot | open |
| power | 2.5 mW | 2.06 mW | | met |
| loop_margin, cmfb_margin | 60 deg, 45 deg | | 89.9 deg, 85.5 deg | met |
| opamp_startup | 10 mV | | 725 mV at ss_cold | open |
| model_agreement (model) | 0.5 mV | | 8.3 mV at ff_hot | open |
| sndr (model) | 56 dB | 52.6 dB | 42.9 dB at ss_cold | open |
| zcd_delay, zcd_delay_slow (project rows) | 0.5 ns, 0.43 ns | | 0.400 ns at ss_cold | met |
| logic, reset, flow slacks and routing | 0 | 0, 0, 0.109 ns, 0.241 ns, 0 | | met |
| DRC and LVS of the seven drawn cells | 0 errors, match | 7 of 7 | | met |
| VX to OUT coupling, whole core (review case C4) | 0.2 fF | 0 fF | | met |
| cls_pole, sampler_tracking_bow, opamp_unity, ramp_p_rout | | | ss_cold, ss_cold, ss_hot, ff_hot | open |

The open rows are listed with their figures and attempts in signoff/pending.
Most of them share one cause: the fine phase settles with a closed-loop tau of
4 to 5.6 ns against the 2 ns of its budget, so about 9% of the coarse
overshoot is left at PHI2E. That offset takes a full-scale residue past the
back end's range (sndr), makes the model's overshoot error show in the residue
(model_agreement) and lets the supply reach the residue at the hot corners
(ripple). The whole extracted core is drawn and checked but not yet in the
stage benches (design note 7.14).

## 2. Use

Three commands build and check the stage. `make` builds the sequencer for
d_cosim and runs the stage bench at the typical corner, printing its figures.
`make test` runs what CI runs: `make build` (the sequencer for d_cosim and as
kit cells, the drawn core with `make layout`, its extracted netlists with
`make extract` and the model with Verilator), the unit tests of the
measurement code, then `signoff run` whole on each configuration in signoff/,
then prints the open items of signoff/pending. `make crossed` runs the block
benches at the crossed corners, outside CI, and writes their table to
doc/crossed_corners.md.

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
clean-CI run of commit 34b0143, .ci/run printed 202.5 CPU minutes for
signoff/lysca.toml and 16.5 for signoff/mdac.toml, 219.0 in all, and took 31
wall minutes on eight cores. That is over the ceiling, an open item in
signoff/pending. The clean-CI run of commit 07aa2d0 took 190.3, before the
comparators' output drivers and their 0.3 pF loads were added. The minutes of each run below are the wall times
of its run folder in that run, in which signoff ran eight simulations at once
on eight cores, so they stand for CPU minutes.

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| stage | 4 corners | 13.1 to 14.1 | 55.4 |
| ripple | 4 corners | 9.5 to 9.7 | 38.3 |
| model | 4 corners | 6.7 to 7.0 | 27.4 |
| gain | 10 samples at tt | 2.4 to 2.7 | 25.4 |
| subadc | 30 samples at tt | 0.6 to 0.9 | 22.1 |
| startup | 4 corners | 3.0 to 3.2 | 12.1 |
| sndr | 4 corners | 2.1 to 2.4 | 9.1 |
| power | tt | 5.5 | 5.5 |
| flow, logic | once | 2.2 | 2.2 |
| zcd, loop, noise | 4 corners each | 0.1 to 0.4 | 3.2 |
| drawn core (signoff/mdac.toml), extraction, DRC, LVS and its benches | | | 16.5 |

The stage benches simulate Magic's extraction of each leaf with the parallel
fingers of a device written as one instance (scripts/merge_fingers.py), which
cut the ripple bench from 14.4 to 8.6 CPU minutes at tt with the same figures.

## 4. Documents

The datasheet (doc/datasheet.rst) describes the design, its ports, timing,
electrical characteristics, model, layout and verification. The review of the
plan and of the first cut is in doc/design_review.rst, every design failure
met so far with its cause and fix in doc/design_notes.rst, and the block
benches at the crossed corners in doc/crossed_corners.md. Open items stand in
signoff/pending.
