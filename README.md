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
the sampler and the CLS capacitors are drawn in Magic from the PDK's device
generators, and the sequencer is SystemVerilog.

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

The table below gives the figures of the whole circuit and its blocks at the
typical corner (tt, 1.8 V, 27 C). The figures come from one `signoff run signoff/lysca.toml` of commit 92a46b6 on an 8-core machine of this project; the op-amp's own figures come from `signoff sim signoff/lysca.toml opamp --corner tt` of the same circuits. Every figure comes from
transistor-level schematics with estimated wire loads. No block is drawn yet, so
no figure comes from an extracted layout, and the real-number model is not
built, so no figure comes from the model. Noise is an estimate from .noise.

| Row or figure | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| function_tt, residue error after fit, 33 levels | 3.9 mV | 1.24 mV | | schematic |
| function, the same at every corner | 3.9 mV | 1.24 mV | 4.03 mV at ss_cold (open) | schematic |
| residue_error | 2 mV, extracted | 1.24 mV | 4.03 mV at ss_cold (open) | schematic |
| gain_error, 10 mismatch samples | 0.5% | 0.29 to 0.47% | | schematic |
| comparator_threshold, mean + 3 sigma of 30 samples | 40 mV | 23.3 mV | | schematic |
| noise, input-referred | 200 uV | 78 uV | 89 uV at ff_hot | schematic, estimate from .noise |
| ripple, 20 mV pp at 3.1 MHz on AVDD | 1 mV | 0.16 mV | 4.70 mV at ss_cold (open) | schematic |
| supply_rejection (stretch) | 4 | 20.3 | 3.95 at ss_cold | schematic |
| power, with the sequencer as kit cells | 2.5 mW | 1.31 mW | | schematic |
| loop_margin | 60 deg | 89.9 deg | 89.9 deg at tt | schematic |
| cmfb_margin | 45 deg | 84.7 deg | 84.1 deg at ff_hot | schematic |
| opamp_startup | 10 mV | 7.3 mV | 14.2 mV at ss_cold (open) | schematic |
| sndr | 56 dB | not built | | model |
| model_agreement | 0.5 mV | not built | | model |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | RTL and gate netlist |
| flow_setup, flow_hold, flow_route | 0 ns, 0 ns, 0 | 0.109 ns, 0.241 ns, 0 | | sequencer layout |

The following figures describe the design at tt and gate nothing.

| Figure | tt | Bench |
|---|---|---|
| coarse-phase error (overshoot) over the 33 levels | 152 to 170 mV | stage |
| ZCD delay, VX crossing to STOP | 0.44 to 0.45 ns | stage |
| strobe lag after PHI1E, release delay after PHI2E | 0.33 ns, 1.64 ns | stage |
| op-amp DC gain, unity-gain frequency into 0.55 pF | 57.8 dB, 705 MHz | opamp |
| fine-phase loop gain, crossover, closed-loop tau | 36.4 dB, 50 MHz, 3.07 ns | loop |
| analog power in the stage bench (AVDD and references) | 1.18 mW | stage |
| sequencer power on DVDD | 0.12 mW | power |

Each run is single-threaded, so its minutes are CPU minutes. The minutes per
run below were taken from the run folders of the same sign-off run, on a
machine that shared its cores with other simulations.

| Bench | Runs | Minutes per run |
|---|---|---|
| stage | 4 corners | 18 to 19 |
| ripple | 4 corners | 15 to 16 |
| startup | 4 corners | 9 to 10 |
| gain | 10 samples at tt | 6 |
| power | tt | 5 |
| subadc | 30 samples at tt | 1 |
| loop, noise | 4 corners | under 1 |

The plot below shows the transfer and the error after the fit at tt, from the
same run (drawn by scripts/plot_stage.py from the stage bench's table).

![Stage transfer and residue error at tt](doc/stage_tt.png)

The open rows are listed with their figures and attempts in signoff/pending.
At the slow corners the residue carries an error proportional to itself and
the fine phase has not fully settled, which also raises the ripple figure.

## 2. Use

Three commands build and check the stage. `make` builds the sequencer for
d_cosim and runs the stage bench at the typical corner, printing its figures.
`make test` runs what CI runs: `make build` (sequencer for d_cosim and as kit
cells, and the drawn leaves with `make layout`), the unit tests of the
measurement code, then `signoff run` whole on each configuration in signoff/,
then prints the open items of signoff/pending. `make crossed` runs the block
benches at the crossed corners, outside CI, and writes their table to
doc/crossed_corners.md.

The following tools are needed, each on the PATH:

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and libngspice | every bench, d_cosim |
| Verilator | the sequencer inside ngspice (vlnggen) |
| Yosys with read_slang | synthesis of the sequencer onto sky130_fd_sc_hd |
| Icarus Verilog and cocotb | the sequencer's self-checking bench and reset test |
| OpenROAD flow scripts ($FLOW_HOME) | the sequencer's flow on sky130hd |
| Magic and Netgen | drawing the MDAC leaves, their extraction and LVS |
| KLayout | DRC of the drawn leaves, and the layout pictures |
| sky130A PDK ($PDK_ROOT) | device models, device generators and standard cells |
| Python 3 with numpy and pytest | measurement scripts and their tests |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

## 3. Ports

The ports of lysca_stage are listed in the following table. The sequencer sits
beside it and drives the S-prefixed inputs.

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | 1.71 to 1.89 V analog supply and ground |
| VINP, VINN | input | 1.0 Vpp differential around 0.9 V |
| VREFP, VREFN | input | DAC references, 1.15 V and 0.65 V |
| LREFP, LREFN | input | ladder references, same values, own pins |
| VCM | input | 0.90 V |
| IBIAS | input | 50 uA sunk into a diode-connected NMOS |
| OUTP, OUTN | output | residue, +-0.5 V differential |
| PHI2E | output | residue sampling phase of the next stage |
| D0 to D5 | output | thermometer decisions, valid during PHI2 |
| SPHI1 ... SLATCH | input | sequencer phases on DVDD |

The sequencer (rtl/lysca_sequencer.sv) has the ports CLK, RST_N (active low,
asynchronous) and the nine phases. It runs on DVDD.

## 4. Operation

One conversion takes 16 ticks of the 320 MHz clock. The phases are given in the
following table; an edge written ".5" is retimed by a falling-edge flop.

| Phase | Rises | Falls | Action |
|---|---|---|---|
| PHI1 | 0 | 7 | input plates track VIN |
| PHI1E | 0 | 6 | VX held at VCM; its fall is the sampling instant |
| LATCH | 6 | 15 | comparator window, strobe gated by PHI1E low |
| PHI2 | 8 | 15.5 | DAC plates to the references, C2 to OUT |
| PHI2E | 8 | 15 | next stage samples; its fall is the residue instant |
| PRESET | 8 | 9 | OUTP to AVSS, OUTN to AVDD |
| RAMP | 9 | 11 | ramps run until STOP |
| FINE | 11 | 15.5 | op-amp on, outputs held at VCM until CLSA |
| CLSA | 11.5 | 15.5 | CLS plates on the op-amp outputs |

The transfer is OUT = 4 VIN - D Vref with Vref = VREFP - VREFN = 0.5 V and D
from -3 to +3. The thresholds lie at +-62.5, +-187.5 and +-312.5 mV.

## 5. Verification

Every bench is a plain ngspice deck in bench/, judged by `signoff` against the
specification's limits at tt, ss_cold, ss_hot and ff_hot (signoff/lysca.toml,
which includes the locked limits and signoff/include/lysca_blocks.toml). The
residue is read at the fall of PHI2E, and one gain and one offset are fitted
against 4 VIN - D Vref with D from the comparators of the same conversion.
Where the fitted gain is below one, each level's error is divided by it, so a
flat or dead output reads as the whole sawtooth. The benches are listed in the
following table.

| Bench | Circuit | Figures |
|---|---|---|
| stage | whole stage, 2 warm-up and 33 levels from -0.5 V to +0.5 V, none within 2 mV of a threshold | residue_error_mv, fitted_gain, coarse error, ZCD delay, strobe lag |
| gain | stage less its sub-ADC, decisions from the deck, 6 levels, 10 mismatch samples | gain_error_pct |
| ripple | stage less its sub-ADC, 125 mV input, 20 mV pp at 3.1 MHz on AVDD, 32 conversions | ripple_mv, rejection |
| startup | whole stage, AVDD ramped from zero with RST_N low | cm_error_mv |
| power | whole stage with the sequencer as kit cells | power_mw |
| subadc, comparator | ladder and six comparators, 30 mismatch samples; one comparator | threshold_error_mv, decision time |
| opamp, loop, noise | op-amp alone; fine-phase loop at AC; .noise | A, f_u, margins, tau, input noise |
| zcd, ramp | ZCD with both ramp sources on the stage's loads; each ramp source | zcd_delay_ns, I0, R_O, slope |
| sequencer, logic, flow | drivers with the cosimulated sequencer; cocotb and Icarus; OpenROAD | phase timing, failures, slack |
| cls, sampler, coupling | drawn leaves, extracted (signoff/mdac.toml) | plate pole, tracking delay, VX to OUT coupling |

The planted faults are a STOP driver drawn too weak (row zcd_delay), a
sequencer whose PHI2 loses its falling-edge copy (row logic_bench), and a CLS
unit drawn on the wrong side (LVS of the drawn core). The design review of
the plan is in doc/design_review.rst, the design failures met so far in
doc/design_notes.rst, and the open items in signoff/pending.

## 6. Layout

lysca_cls and lysca_sampler are drawn by layout/lysca_mdac.tcl from the PDK's
device generators in Magic (`make layout`, GDS in build/layout). The sampler's
16 units form a common-centroid array inside a ring of 20 dummies, with the
two sides mirrored about the centre and the C2 units in the four centre
places. VX runs on metal5 strips of equal length on both sides, and no VX
wire runs beside an OUT wire. The twelve CLS units of both sides interleave in
one row. Both leaves pass the PDK's KLayout DRC deck and Magic's full rules
and match their schematics in Netgen, and the stage, gain and ripple benches
simulate their extracted netlists. The ramp sources, the ZCD, the op-amp and
lysca_mdac itself are not drawn yet, so their wiring is still estimated.

![Drawn sampler](doc/lysca_sampler_layout.png)

The pictures are drawn by scripts/plot_layout.py from the GDS.
