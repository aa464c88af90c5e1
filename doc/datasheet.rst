.. ==============================================================================
.. datasheet.rst : Lysca front pipeline stage
.. ==============================================================================

=====
Lysca
=====

Fully differential 2.5-bit, gain-of-4 front stage of a 10-bit 20 MS/s
pipelined ADC on SKY130.

1. Design
=========

Lysca resolves 2.5 bits with six StrongARM comparators, subtracts the decision
times Vref from the sampled input and amplifies the difference by 4. The
residue is formed by hybrid two-phase charge transfer. In the coarse phase a
cascoded PMOS source ramps OUTP up from AVSS and a cascoded NMOS source ramps
OUTN down from AVDD until a zero-crossing detector (ZCD) sees the virtual
ground nodes VXP and VXN cross and steers both currents away. In the fine
phase a telescopic op-amp settles the remaining error through correlated
level-shifting (CLS) capacitors, so the ramps' overshoot and the supply error
it carries need no correction of their own. The technique follows
Precision Hybrid Pipelined ADC (Markova, 2014), sections 2.3 and 2.4.

The block diagram below shows the signal path. Every block is a hand-written
SPICE subcircuit on the 1.8 V devices of the PDK, with the kit's MIM
capacitors and res_high_po resistors. The sequencer is SystemVerilog.

::

    VINP/VINN --+----------------> lysca_subadc (lysca_ladder, 6 x lysca_comparator) --> D0..D5
                |                                      | decisions
                v                                      v
         lysca_sampler (2 x 8 units, bottom-plate switches, reference DAC on VREFP/VREFN)
                | VXP/VXN                              | C2 on OUTP/OUTN
                +--> lysca_zcd --STOP--> lysca_ramp_p / lysca_ramp_n --> OUTP/OUTN
                +--> lysca_opamp --AMPP/AMPN--> lysca_cls (2 x 6 units) --> OUTP/OUTN --> next stage
    CLK 320 MHz --> lysca_sequencer --> lysca_drivers --> PHI1 PHI1E PHI2 PHI2E PRESET RAMP COARSE FINE CLSA STROBE
    IBIAS 50 uA --> lysca_bias --> mirrors in the ramps, the ZCD and the op-amp

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Subcircuit
     - Contents
     - Main numbers
   * - lysca_sampler
     - 2 x 8 MIM units (C1 = 6 Cu, C2 = 2 Cu a side), CMOS input switches of
       14 NMOS and 7 PMOS fingers, top-plate switch of 10 and 16, reference
       and feedback switches gated by D
     - Cu = 10 x 10 um, 0.21 pF; tracking delay 0.07 to 0.58 ns
   * - lysca_cls
     - 2 x 6 CLS units, plate switches to VCM and to the op-amp, output presets
     - C_CLS = 1.26 pF a side
   * - lysca_ramp_p, lysca_ramp_n
     - cascoded sources with replica cascode bias, enable and dump switches,
       STOP buffered at each source, enable opened once the current is
       steered
     - 0.66 mA a side, 0.30 V/ns
   * - lysca_zcd
     - low-Vt NMOS pair, mirror load, PMOS gain stage, STOP driver
     - 800 uA tail from RAMP rising to STOP
   * - lysca_opamp
     - telescopic op-amp with a regular-Vt pair, switched-capacitor CMFB,
       output hold switches, bias generators for VBN, VCASN, VCASP and VBCM
     - 0.94 mA while FINE is high
   * - lysca_bias
     - NMOS mirrors from IBIAS, no self-biased loop
     -
   * - lysca_ladder, lysca_comparator
     - 16 res_high_po segments; StrongARM with signal and reference pairs
     - thresholds at +-62.5, +-187.5, +-312.5 mV
   * - lysca_subadc
     - ladder between two 230 ohm resistors, six comparators behind an input
       delay matched to the sampler's (four input-switch units held on, 360
       ohm of poly, 1.7 pF a side)
     - skew to the MDAC's sample 0.05 to 0.28 ns
   * - lysca_drivers
     - phase drivers on AVDD with complement pairs, comparator strobe
     - output stages sized by load, 0.05 to 1.1 pF
   * - lysca_sequencer
     - 16-tick state machine on DVDD, falling-edge retiming
     - 320 MHz clock

2. Ports
========

The ports of lysca_stage are listed in the following table. The sequencer sits
beside it on DVDD and drives the S-prefixed phase inputs.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Description
   * - AVDD, AVSS
     - supply
     - 1.71 to 1.89 V analog supply and ground
   * - DVDD
     - supply
     - sequencer supply, equal to AVDD at each corner
   * - CLK
     - input
     - 320 MHz clock of the sequencer
   * - RST_N
     - input
     - active-low asynchronous reset of the sequencer, characterized with AVDD
       rising in 200 ns and RST_N released 0.2 us after AVDD is up (start-up
       bench). The first conversion after RST_N rises does not meet the 2 mV
       residue error. With the supplies rising in 10 ns and RST_N released
       0.1 us later, the first conversions were seen to give wrong residues.
   * - VINP, VINN
     - input
     - 1.0 Vpp differential around 0.9 V
   * - VREFP, VREFN
     - input
     - DAC references, 1.15 V and 0.65 V, each through 20 ohm
   * - LREFP, LREFN
     - input
     - ladder references, the same values on their own pins
   * - VCM
     - input
     - 0.90 V through 20 ohm
   * - IBIAS
     - input
     - 50 uA sunk into a diode-connected NMOS
   * - OUTP, OUTN
     - output
     - residue, +-0.5 V differential
   * - PHI2E
     - output
     - residue sampling phase of the next stage
   * - D0 to D5
     - output
     - thermometer decisions, valid during PHI2

3. Operation and timing
=======================

One conversion takes 16 ticks of the 320 MHz clock (3.125 ns each), so the
stage converts at 20 MS/s. Every phase is registered, and an edge written
".5" is retimed by a falling-edge flop. The phases are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Phase
     - Rises
     - Falls
     - Action
   * - PHI1
     - 0
     - 6.5
     - input plates track VIN
   * - PHI1E
     - 0
     - 6
     - VX held at VCM; its fall is the sampling instant
   * - LATCH
     - 6
     - 15
     - comparator window; the strobe also waits for PHI1E low at the switch gates
   * - PHI2
     - 7
     - 15.5
     - DAC plates to VREFP or VREFN by decision, C2 plates to OUT
   * - PHI2E
     - 7
     - 15
     - next stage samples; its fall is the residue instant
   * - PRESET
     - 7
     - 8
     - OUTP to AVSS, OUTN to AVDD
   * - RAMP
     - 8
     - 10
     - ramps run until STOP, a 6.25 ns window
   * - FINE
     - 10
     - 15.5
     - op-amp on, its outputs held at VCM until CLSA
   * - CLSA
     - 10.5
     - 15.5
     - CLS plates on the op-amp outputs, 14.06 ns of settling before PHI2E falls

The ideal transfer is OUT = 4 VIN - D Vref, with Vref = VREFP - VREFN = 0.5 V
and D from -3 to +3. The thresholds lie at +-Vref/8, +-3 Vref/8 and
+-5 Vref/8. The CLS plates sit at VCM while PRESET or RAMP is high and float
between tick 10 and 10.5, so the op-amp takes over from the ramps without a
step. Everything that disturbs OUT at the end of a conversion (PHI2, FINE and
CLSA falling) comes after PHI2E has fallen.

The figure below shows one conversion at tt: the coarse ramp from the presets
to the crossing, the overshoot, and the fine phase moving the CLS plates to
bring VX back to zero.

.. image:: settling_tt.png

4. Electrical characteristics
=============================

Each row of the specification is judged by ``signoff run`` at tt (1.8 V,
27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V,
85 C), with resistors and capacitors high at ss and low at ff. The column
Netlist says whether the row was simulated on a schematic, on a netlist with
an extracted core, or on the model. signoff calls a row "schematic" while
any block in its bench is still a schematic. The MDAC core (lysca_mdac with
its six leaves) is simulated from its extracted layout in every bench that
uses it, whole in the stage benches and leaf by leaf in the block benches,
and the sub-ADC, the drivers and the bias from their schematics. Noise is an
estimate from .noise, since ngspice has no periodic noise analysis. It adds in
power the charge that sampling traps on the VX islands, referred to the input
by the sampling capacitance, and the fine phase's output noise divided by 4.

The stage's rows are given in the following table, generated by
scripts/characteristics.py from the clean-CI run of commit de82298.

.. include:: characteristics_lysca.rst

The rows on the drawn leaves of the MDAC core, from the same run, are given in
the following table.

.. include:: characteristics_mdac.rst

The transfer and the error after the fit are shown below at tt and at ss_hot,
the corner with the largest residue error, from the stage bench's 33 levels.

.. image:: stage_tt.png

.. image:: stage_ss_hot.png

The supply ripple record at tt is shown below, 32 conversions with 20 mV pp at
3.1 MHz on AVDD through 2 ohm.

.. image:: ripple_tt.png

The rows still open are listed in signoff/pending with their best figures and
the attempts made. In the same run the fitted gain lies between 3.988 and
3.992 and the ripple reaches at most 0.36 mV, so both rows are met at every
corner, the slow ones included.

5. Real-number model
====================

model/lysca_stage_model.sv models one conversion by its equations and runs in
Verilator and in Icarus with the same results. Each side of the input is
sampled one tracking delay before the sampling instant, with the delay taken
at the input's own level from three measured points (review case S2). The
comparators decide on the input at the strobe, the strobe lag after the
sampling instant (review case R5), against their six measured thresholds. The
coarse output is the ideal residue plus the overshoot td/C (I0 - v0/R_O) of
both ramps, after Precision Hybrid Pipelined ADC, section 2.3.1. The fine phase
leaves 1/(1 + A beta gamma) of the overshoot plus its unsettled part
exp(-T/tau) over the window T from CLSA to PHI2E, with beta and gamma from the
capacitors by charge conservation (section 2.4 of the same work). The
input-referred noise from .noise is added as a seeded normal draw.

The model's parameters are measured at each corner by the block decks that
the model and sndr benches run themselves through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so nothing is carried from an earlier run. The sources are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Deck
     - Reader
   * - I0 and R_O of each ramp source
     - bench/ramp.sp
     - figures of the deck
   * - steering delay td and the load C of a ramp
     - bench/zcd.sp
     - C as current over slope at the crossing, td as the measured
       overshoot times C over both ramp currents (review F3)
   * - op-amp gain A
     - bench/opamp_open.sp
     - chord of the DC sweep from zero output to the fine phase's end,
       the overshoot over gamma (review F3)
   * - closed-loop tau and feedback factor
     - bench/loop.sp
     - measure/loop.py
   * - tracking delay at three input levels
     - bench/sampler_tracking.sp, the sampler bench without its strobe
       part
     - figures of the deck
   * - six thresholds
     - bench/subadc.sp
     - measure/thresholds.py
   * - strobe lag less the sub-ADC's input delay, and the CLSA to PHI2E
       window
     - bench/sequencer.sp, bench/sampler_tracking.sp
     - phase edges, figures of the deck
   * - input-referred noise
     - bench/noise.sp
     - measure/noise.py
   * - C1, C2, C_CLS and the VX parasitic
     - the netlist and one AC run
     - measure/model_params.py

The model bench runs the transistor stage at nine inputs over the full scale
and compares the residues raw, without a fit (row model_agreement). The sndr
bench drives the model with a coherent 9.995 MHz tone of 1.0 V pp, 4096
points, and an ideal 8-bit back end of +-0.5 V full scale (row sndr, and
row sndr_tt at the typical corner). In the clean-CI run of commit de82298
the SNDR is 59.6 dB at tt and 59.0 dB at ff_hot, its worst corner, so the row
is met at every corner. In the same run the model and the transistor stage
differ by 1.46 to 4.65 mV against the 0.5 mV of model_agreement, which stays
open in signoff/pending. The spectrum of the model's record at tt is shown
below.

.. image:: sndr_tt.png

6. Layout
=========

The MDAC core is drawn by layout/lysca_mdac.tcl in Magic from the PDK's device
generators (``make layout``, GDS in build/layout, never committed). The script
draws the six leaves as cells of their own and then lysca_mdac, which places
them and joins them with straight straps. Magic writes the core in one GDS,
from which scripts/split_layout.py cuts each leaf, because Magic writes the
RPM implant of a res_high_po only into the first GDS of a session.

The sampler's 16 units form a common-centroid array inside a ring of 20
dummies, with the two sides mirrored about the centre and the C2 units in the
four centre places. The VX strips on metal5 run over the whole height of the
array, a pair without vias covers the right dummy column, and a metal4 AVSS
plate lies under the VX headers, so every C1 unit sees the same fringe from
VX (within 0.08 fF in the extraction of commit d485022, design note 7.7). The twelve CLS units of both sides
interleave in one row.
The op-amp's pair, cascodes and loads are rows of four-finger units in the
order P N N P P N N P P N with a dummy at each row end, and its inputs and
outputs leave on opposite edges. The ZCD's pair is split into halves in the
order P N N P between dummies, and one procedure draws both ramp sources, the
NMOS side as the complement of the PMOS side.

In lysca_mdac the leaves stand in columns, from left to right: the CLS, a
channel, the op-amp, the VX taps, the ZCD with lysca_ramp_p above and
lysca_ramp_n below it, a second channel and the sampler, whose OUT ports face
the ramp sources. The CLS and the op-amp are mirrored left to right, so that
the op-amp's outputs meet the CLS across the first channel. Each strap takes
its port's position and layer from the label that the leaf drew, and its net
from the schematics, so a leaf can change without the core script. VXP and
VXN leave the sampler on metal5 and reach both the ZCD and the op-amp. VXN is
VXP mirrored about the sampler's centre line, and no VX wire runs beside an
OUT wire.

All seven cells pass the PDK's KLayout DRC deck and Magic's full rules and
match their schematics in Netgen (signoff/mdac.toml). The extracted core gives
the figures in the following table, generated by scripts/layout_figures.py
from the GDS of make layout and the extraction of make extract for the commit
that the table names. A net's capacitance counts the wiring inside the leaves,
and the part drawn between the leaves (the net's capacitance less that of its
ports in the leaves' own extractions) is given in parentheses.

.. include:: layout_figures.rst

The stage benches simulate Magic's extraction of each drawn leaf with its
parallel fingers written as one instance (m and mult equal to the finger
count) by scripts/merge_fingers.py. The nets, junction areas and wiring
capacitors are Magic's, and the device model is evaluated once per device
instead of once per finger. The stage, gain, ripple, start-up and power
benches and the model bench's transistor stage simulate lysca_mdac extracted
whole, wiring between the leaves included, and probe its inner nets by their
flat names (xc_xp, xo_vbn). The block benches simulate each leaf's own
extraction.

The drawn core is shown below (pictures drawn by scripts/plot_layout.py from
the GDS).

.. image:: lysca_mdac_layout.png

The leaves are shown below at a larger scale.

.. image:: lysca_sampler_layout.png

.. image:: lysca_cls_layout.png

.. image:: lysca_opamp_layout.png

.. image:: lysca_ramp_p_layout.png

.. image:: lysca_zcd_layout.png

7. Verification
===============

Every bench is a plain ngspice deck in bench/. The cosimulated sequencer takes
its clock from a digital oscillator with the edges of the 320 MHz clock, and
the stage decks run with a 200 ps largest step (design note 2.6); the power
deck, whose sequencer is kit cells, takes the analog clock through 50 ohm. The
residue is read at the fall
of PHI2E, and one gain and one offset are fitted against 4 VIN - D Vref with D
from the comparators of the same conversion. Where the fitted gain is below
one, each level's error is divided by it, so a flat or dead output reads as
the whole sawtooth. The benches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - Circuit
     - Figures
   * - stage
     - whole stage, 2 warm-up and 33 levels from -0.5 V to +0.5 V, none
       within 2 mV of a threshold
     - residue_error_mv, fitted_gain, coarse error, ZCD delay, strobe lag
   * - gain
     - stage less its sub-ADC, decisions from the deck, 6 levels, 10
       mismatch samples
     - gain_error_pct
   * - ripple
     - stage less its sub-ADC, 125 mV input, 20 mV pp at 3.1 MHz on AVDD,
       32 conversions
     - ripple_mv, rejection, drift_mv (the record's slow drift once the
       tone is fitted out)
   * - startup
     - stage less its sub-ADC, AVDD ramped from zero in 200 ns, RST_N
       released 0.2 us after AVDD is up
     - cm_error_mv, settle time of IBIAS, VBP and the op-amp's bias nodes
   * - memory
     - stage less its sub-ADC, +30 mV after itself and after full-scale
       levels of D = +3 and -3, 2 warm-up conversions
     - memory_mv
   * - power
     - whole stage with the sequencer as kit cells
     - power_mw
   * - subadc, comparator
     - ladder and six comparators, 30 mismatch samples; one comparator
     - threshold_error_mv, decision time
   * - opamp, loop, noise
     - op-amp alone; fine-phase loop at AC; .noise
     - A, f_u, margins, tau, input noise
   * - zcd, ramp
     - ZCD with both ramp sources on the stage's loads; each ramp source
     - zcd_delay_ns, I0, R_O, slope
   * - sequencer, logic, flow
     - drivers with the cosimulated sequencer; cocotb and Icarus; OpenROAD
     - phase timing, failures, slack
   * - model, sndr
     - block decks at the corner, then the model; the model bench also runs
       the stage at nine inputs
     - agreement_mv, sndr_db
   * - cls, sampler, opamp, ramp, zcd, coupling
     - drawn leaves and core, extracted (signoff/mdac.toml)
     - plate pole, tracking delay and its bow, skew to the sub-ADC,
       unity-gain frequency, ramp output resistance, ZCD delay, VX to OUT
       coupling

Four faults are planted as patches applied to a copy: a STOP driver sized and
drawn at a plain inverter's width (row zcd_delay, on the extracted ZCD), an
op-amp tail written and drawn with 4 units instead of 40, which slows the
loop that the model reads from its block benches (row sndr_tt, the model's
SNDR at tt), a sequencer whose PHI2 loses its falling-edge copy (row
logic_bench), and a CLS unit drawn on the wrong side (LVS of the drawn core).
Each turns a passing item into a failing one.

The block benches were also run once, outside CI, at five crossed corners,
and the stage bench at the three of them where a block bench misses a budget
of the plan (``make crossed``, tables in doc/crossed_corners.md). The review of the plan
and of the first cut is kept in doc/design_review.rst, and the design failures
met so far in doc/design_notes.rst.
