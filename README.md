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

The table below gives the figures of the whole circuit and its blocks. They
come from `signoff run signoff/lysca.toml` and `signoff run signoff/mdac.toml`
in a clean clone of commit 0dd9427 (../shared/tools/clean-ci, 8 cores). The
CLS capacitors and the sampler are simulated from their extracted layouts,
every other block from its schematic with estimated wire loads, so a row
marked extracted holds only for those two leaves. signoff itself reports these
rows as schematic, because the core is not wholly drawn. The real-number model is not
built, so no figure comes from the model. Noise is an estimate from .noise.

| Row or figure | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| function_tt, residue error after fit, 33 levels | 3.9 mV | 1.05 mV | | CLS and sampler extracted |
| function, the same at every corner | 3.9 mV | 1.05 mV | 1.63 mV at ss_hot | CLS and sampler extracted |
| residue_error | 2 mV | 1.05 mV | 1.63 mV at ss_hot | CLS and sampler extracted |
| gain_corners, fitted gain | 3.98 to 4.02 | 3.995 | 3.920 at ss_hot (open) | CLS and sampler extracted |
| gain_error, 10 mismatch samples | 0.5% | 0.012 to 0.120% | | CLS and sampler extracted |
| comparator_threshold, mean + 3 sigma of 30 samples | 40 mV | 24.7 mV | | schematic |
| noise, input-referred | 200 uV | 72.9 uV | 80.3 uV at ff_hot | CLS and sampler extracted, estimate from .noise |
| ripple, 20 mV pp at 3.1 MHz on AVDD | 1 mV | 1.07 mV (open) | 6.74 mV at ss_hot (open) | CLS and sampler extracted |
| supply_rejection (stretch) | 4 | 10.1 | 1.73 at ss_cold | CLS and sampler extracted |
| power, with the sequencer as kit cells | 2.5 mW | 1.77 mW | | CLS and sampler extracted |
| loop_margin | 60 deg | 90.0 deg | 90.0 deg at tt | CLS and sampler extracted |
| cmfb_margin | 45 deg | 85.4 deg | 85.3 deg at ff_hot | CLS and sampler extracted |
| opamp_startup | 10 mV | 6.5 mV | 396 mV at ss_cold (open) | CLS and sampler extracted |
| zcd_delay, zcd_delay_slow (project rows) | 0.5 ns, 0.43 ns | 0.353 ns | 0.385 ns at ss_cold | schematic |
| sndr | 56 dB | not built | | model |
| model_agreement | 0.5 mV | not built | | model |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | RTL and gate netlist |
| flow_setup, flow_hold, flow_route | 0 ns, 0 ns, 0 | 0.109 ns, 0.241 ns, 0 | | sequencer layout |
| cls_pole (drawn core) | 1.6 GHz | 1.59 GHz (open) | 0.36 GHz at ss_cold (open) | extracted |
| sampler_tracking_bow (drawn core) | 41 ps | 24 ps | -369 ps at ss_cold (open) | extracted |
| vx_out_coupling (drawn core, review case C4) | 0.2 fF | 0 fF | | extracted sampler |
| vx_out_coupling_core (review case C4) | 0.2 fF | 0 fF | | extracted core |

The following figures describe the design at tt and gate nothing; the coarse
error is the coarse-phase output against the exact residue.

| Figure | tt | Worst corner | Bench |
|---|---|---|---|
| coarse error over the 33 levels | 217 to 231 mV | 134 to 190 mV at ss_cold (56 mV of spread) | stage |
| ZCD delay, VX crossing to STOP | 0.36 to 0.37 ns | 0.38 to 0.39 ns at ss_hot | stage |
| strobe lag after PHI1E, release delay after PHI2E | 0.39 ns, 1.66 ns | 0.59 ns at ss_cold | stage |
| closed-loop tau of the fine phase | 3.99 ns | 5.62 ns at ss_hot | loop |
| analog power in the stage bench (AVDD and references) | 1.63 mW | | stage |

Each run is single-threaded, so its minutes are CPU minutes. The minutes per
run below were taken from the run folders of the same clean-CI run, in which
signoff ran eight simulations at once on eight cores.

| Bench | Runs | Minutes per run | Minutes in all |
|---|---|---|---|
| stage | 4 corners | 17.5 to 18.7 | 73 |
| ripple | 4 corners | 15.5 to 16.2 | 64 |
| gain | 10 samples at tt | 3.1 to 4.3 | 37 |
| startup | 4 corners | 6.2 to 7.2 | 27 |
| subadc | 30 samples at tt | 0.5 to 0.8 | 20 |
| power | tt | 6.9 | 7 |
| loop, noise, zcd | 4 corners each | 0.3 to 0.8 | 6 |
| cls, sampler (drawn core) | 4 corners each | under 1 | 3 |

The whole CI took 33 wall minutes on eight cores, and .ci/run printed 234.9
CPU minutes for signoff/lysca.toml and 3.7 for signoff/mdac.toml. That is over
the 200 CPU minutes that a two-core machine allows in 120 minutes, an open item
in signoff/pending.

The plot below shows the transfer and the error after the fit at tt, from the
clean-CI run of commit 00d5196, whose circuits and stage figures are those of
0dd9427 (drawn by scripts/plot_stage.py from the stage bench's table).

![Stage transfer and residue error at tt](doc/stage_tt.png)

The open rows are listed with their figures and attempts in signoff/pending.
At the slow corners the fitted gain is about 1.3 to 2% low and the supply
ripple reaches the settled residue, because the fine phase has not settled
there (design notes 1.5, 6.7 and 6.8).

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

The MDAC core is drawn by layout/lysca_mdac.tcl from the PDK's device
generators in Magic (`make layout`, GDS in build/layout). The script draws the
six leaves as cells of their own and then lysca_mdac, which places them and
joins them with straight straps. Magic writes the core in one GDS, from which
scripts/split_layout.py cuts each leaf, because Magic writes the RPM implant
of a res_high_po only into the first GDS of a session. The sampler's 16 units
form a common-centroid array inside a ring of 20 dummies, with the two sides
mirrored about the centre and the C2 units in the four centre places, and VX
runs on metal5 strips of equal length on both sides. The twelve CLS units of
both sides interleave in one row. The op-amp's branch rows and the ZCD's pair
are interdigitated between dummies, and one procedure draws both ramp sources.

In lysca_mdac the leaves stand in columns, from left to right: the CLS,
channel A, the op-amp, the VX taps, the ZCD with lysca_ramp_p above and
lysca_ramp_n below it, channel S and the sampler, whose OUT ports face the
ramp sources across channel S. The CLS and the op-amp are mirrored left to
right, so that the op-amp's outputs meet the CLS across channel A, and the ZCD
is drawn upside down, so that its inputs lie in the op-amp's order. A port
leaves its leaf level to a metal3 track of its channel, on metal4 where it
crosses the leaf, and the op-amp's ports run on along their own metal3 tracks.
The tracks of a net meet on a metal4 header above or below the core, where the
ports of lysca_mdac are labelled at the left edge, except OUTP and OUTN, whose
headers are the outermost and form the top and bottom edges. Each strap takes
its port's position and layer from the label that the leaf drew, and its net
from the schematics. A leaf port that no device of the leaf uses is left
unstrapped.

VXP and VXN leave the sampler on metal5, pass above and below the ZCD and
descend between the op-amp and the ZCD to short metal4 taps into both inputs.
VXN is VXP mirrored about the sampler's centre line, every track of channel S
that crosses one VX line also crosses the other, and no VX wire runs beside an
OUT wire.

All seven cells pass the PDK's KLayout DRC deck and Magic's full rules and
match their schematics in Netgen (signoff/mdac.toml). The extracted core gives
the figures below. A net's capacitance counts the wiring inside the leaves,
and the part drawn between the leaves is given in parentheses.

| Figure | Value |
|---|---|
| Size | 904 x 406 um |
| Devices, extracted | 857 transistor fingers, 56 MIM units, 2 resistors |
| Wiring capacitance (lysca_mdac.wiring_fF) | 9.79 pF |
| VX to OUT coupling, core and sampler alone | 0 fF, 0 fF |
| VXP, VXN | 258 fF, 258 fF (31 fF, 31 fF) |
| OUTP, OUTN | 331 fF, 269 fF (96 fF, 72 fF) |
| AMPP, AMPN | 140 fF, 137 fF (7 fF, 6 fF) |
| STOP, STOPB | 47 fF, 42 fF (31 fF, 30 fF) |

The stage, gain and ripple benches still simulate the extracted CLS and
sampler with the other leaves and the wiring between them from their
schematics, so the wiring above is not yet in their figures.

![Drawn MDAC core](doc/lysca_mdac_layout.png)

The pictures are drawn by scripts/plot_layout.py from the GDS.
