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
signoff/lysca.toml and signoff/mdac.toml in a clean clone of commit b9e01eb
(an empty HOME, 8 cores), and the datasheet gives every row. The six leaves of
the MDAC core are simulated from their extracted layouts in every bench,
joined by the schematic's wires with the core's OUT wiring as capacitors, and
the sub-ADC, drivers and bias from their schematics. signoff calls such rows
"schematic" because some block in each bench is not drawn. Noise is an
estimate from .noise.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| function, residue error after the fit, 33 levels | 3.9 mV | 0.64 mV | 1.75 mV at ff_hot | met |
| residue_error | 2 mV | 0.64 mV | 1.75 mV at ff_hot | met |
| gain_corners, fitted gain | 3.98 to 4.02 | 3.990 | 3.989 at ss_cold | met |
| gain_error, 10 mismatch samples | 0.5% | 0.13 to 0.28% | | met |
| comparator_threshold, mean + 3 sigma of 30 samples | 40 mV | 24.6 mV | | met |
| noise, input-referred | 200 uV | | 79.3 uV at ff_hot | met |
| ripple, 20 mV pp at 3.1 MHz on AVDD | 1 mV | 0.69 mV | 2.78 mV at ff_hot | open |
| power | 2.5 mW | 2.31 mW | | met |
| loop_margin, cmfb_margin | 60 deg, 45 deg | | 89.2 deg, 86.3 deg | met |
| opamp_startup | 10 mV | 74.4 mV | 898 mV at ss_cold | open |
| model_agreement (model) | 0.5 mV | 8.5 mV | 13.4 mV at ff_hot | open |
| sndr (model) | 56 dB | 58.8 dB | 43.0 dB at ss_cold | open (met at tt, row sndr_tt) |
| zcd_delay, zcd_delay_slow (project rows) | 0.5 ns, 0.43 ns | | 0.400 ns at ss_cold | met |
| logic, reset, flow slacks and routing | 0 | 0, 0, 0.109 ns, 0.241 ns, 0 | | met |
| DRC and LVS of the seven drawn cells | 0 errors, match | 7 of 7 | | met |
| VX to OUT coupling, whole core (review case C4) | 0.2 fF | 0 fF | | met |
| opamp_unity (project row, extracted op-amp) | 650 MHz | 1132 MHz | 927 MHz at ss_hot | met |
| cls_pole, sampler_tracking_bow, ramp_p_rout (project rows) | | | ss_cold, ss_cold, ff_hot | open |

The open rows are listed with their figures and attempts in signoff/pending.
With the op-amp at twice its units the fine phase settles with a closed-loop
tau of 2.1 to 3.5 ns (2.5 ns at tt), and what it leaves is mostly the op-amp's
finite gain over its excursion: at the hot corners each op-amp output moves
about 0.28 V to remove the ramps' overshoot, close to the end of its swing, so
the supply reaches the residue there (ripple) and the residue of a full-scale
input passes the back end's range (sndr). The whole extracted core is drawn
and checked but not yet in the stage benches (design notes 1.9 and 7.14).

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
clean-CI run of commit b9e01eb, .ci/run printed 176.3 CPU minutes for
signoff/lysca.toml and 17.3 for signoff/mdac.toml, 193.6 in all, and took 30
wall minutes on eight cores. The minutes of each run below are the wall times
of its run folder in that run, in which signoff ran eight simulations at once
on eight cores, so they stand for CPU minutes.

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| stage | 4 corners | 12.7 to 13.7 | 53.1 |
| ripple | 4 corners | 8.1 to 8.5 | 33.6 |
| model | 4 corners | 5.4 to 5.7 | 22.0 |
| gain | 10 samples at tt | 1.9 to 2.4 | 21.9 |
| subadc | 30 samples at tt | 0.3 to 0.6 | 13.3 |
| startup | 4 corners | 2.8 to 3.1 | 11.6 |
| sndr | 4 corners | 1.3 to 2.0 | 7.0 |
| power | tt | 4.6 | 4.6 |
| flow, logic | once | 2.0 | 2.0 |
| zcd, loop, noise | 4 corners each | 0.2 to 0.4 | 3.1 |
| planted faults of signoff/lysca.toml | 3 | | 2.4 (wall minutes of the check) |
| drawn core (signoff/mdac.toml), extraction, DRC, LVS, its benches and fault | | | 17.3 |

The stage benches simulate Magic's extraction of each leaf with the parallel
fingers of a device written as one instance (scripts/merge_fingers.py), which
cut the ripple bench from 14.4 to 8.6 CPU minutes at tt with the same figures.
The sub-ADC search runs at ngspice's default reltol, which takes about 40% off
its time and stays within the search's 2.25 mV resolution.

## 4. Documents

The datasheet (doc/datasheet.rst) describes the design, its ports, timing,
electrical characteristics, model, layout and verification. The review of the
plan and of the first cut is in doc/design_review.rst, every design failure
met so far with its cause and fix in doc/design_notes.rst, and the block
benches at the crossed corners in doc/crossed_corners.md. Open items stand in
signoff/pending.
